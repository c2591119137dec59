# Command bench "model": pp_filter_model against the transistor filter at one corner
#
# We run the block benches (the unit on pp_bias at every code, the node capacitances), the
# transistor trim search of the filter bench, rebuild the model's parameters from them, measure
# the model's centre frequency at the chosen code and print fc_error_pct. The unit's offset and
# cubic term do not bear on fc and stay at zero here; make model adds them from benches/model/blocks.toml.

source [file join [file dirname [info script]] model_lib.tcl]

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { model::fail "$name is not set (run through signoff)" }
    return $env($name)
}

# ngspice on a deck in the run folder; returns its figures
proc spice {folder name deck} {
    model::write_text [file join $folder $name.sp] $deck
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set log [model::read_text [file join $folder $name.log]]
    if {$status} { model::fail "ngspice $name failed: $message" }
    if {[regexp -line {^(Error|ERROR).*$} $log line]} { model::fail "ngspice $name: $line" }
    return [model::figures $log]
}

proc bench {} {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set root $model::root
    set started [clock seconds]
    set defined [model::subcircuits [model::read_text $netlist]]
    set head ".include $header\n.include $netlist\n"

    # unit on pp_bias
    set unit [spice $folder unit "pp_gm unit on pp_bias\n$head.include [file join $root benches model unit.sp]\n.end\n"]
    lassign [model::unit_tables $unit] gm gout

    # transistor trim search
    set fixture [model::resolve_includes [model::read_text [file join $root benches lib filter_fixture.sp]] $defined]
    set search [spice $folder trim_search [join [list \
        "pp_filter trim search" $head \
        ".param trim_code=9 q_phase=0 tone_amplitude=20m" \
        ".param xcouple_off_level=0 inputs_short_level=0" \
        $fixture \
        "vsig_i_p src_i_p vcm dc 0 ac 0.5" \
        "vsig_i_n src_i_n vcm dc 0 ac 0.5 180" \
        "vsig_q_p src_q_p vcm dc 0 ac 0.5 -90" \
        "vsig_q_n src_q_n vcm dc 0 ac 0.5 90" \
        ".control" "let fc_target = 2e6" "let trim_sweep = 0" "let trim_strict = 0" ".endc" \
        ".include [file join $root benches lib trim_search.ctl]" ".end" ""] \n]]
    set code [model::figure $search trim_code]
    set fc_transistor [expr {[model::figure $search fc_mhz] * 1e6}]
    if {$code != int($code) || $code < 0 || $code > 15} { model::fail "trim_code $code is not a code" }
    set code [expr {int($code)}]

    # node capacitances at the chosen code
    set core [model::filter_core_body [model::read_text [file join $root spice pp_filter.spice]]]
    set includes [model::resolve_includes ".include build/netlist/pp_section1_wired.spice\n.include build/netlist/pp_section2_wired.spice" $defined]
    set nodes [spice $folder node_c [join [list "pp_filter node capacitance" $head $includes $core \
        ".include [file join $root benches model node_c.sp]" ".param trim_code=$code" ".end" ""] \n]]
    lassign [model::node_capacitance $nodes] c_node1 c_node2

    # model rebuilt and measured
    set params [file join $folder model.params]
    model::write_text $params [model::params_text "pp_filter_model parameters, corner $corner, model bench (no offset or cubic term)" \
        $gm $gout $c_node1 $c_node2 0 0]
    set command [model::build_testbench icarus [file join $folder model]]
    lassign [model::measure_fc $command [file join $folder model] $params $code] fc_model

    set error_pct [expr {abs($fc_model / $fc_transistor - 1) * 100}]
    puts "trim_code = $code"
    puts [format "gm_unit_us = %.4f" [expr {[lindex $gm $code] * 1e6}]]
    puts [format "gout_unit_us = %.5f" [expr {[lindex $gout $code] * 1e6}]]
    puts [format "c_node1_pf = %.4f" [expr {$c_node1 * 1e12}]]
    puts [format "c_node2_pf = %.4f" [expr {$c_node2 * 1e12}]]
    puts [format "fc_transistor_mhz = %.5f" [expr {$fc_transistor / 1e6}]]
    puts [format "fc_model_mhz = %.5f" [expr {$fc_model / 1e6}]]
    puts [format "fc_error_pct = %.4f" $error_pct]
    puts "bench_seconds = [expr {[clock seconds] - $started}]"
}

if {[catch bench message]} {
    puts stderr "Error: $message"
    exit 1
}
