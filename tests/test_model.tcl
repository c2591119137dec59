# Tests of pp_filter_model, its tone testbench and the make model extraction

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model model_lib.tcl]

set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch
set ideal [file join $root tests cases model_ideal.params]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a copy of the model with the cross-coupling signs exchanged, as the block diagram once had them
proc swapped_model {folder} {
    file mkdir $folder
    set text [model::read_text [file join $::root rtl pp_filter_model.sv]]
    set swapped [string map {
        "- cell_current(gx_into_i, x1q" "+ cell_current(gx_into_i, x1q"
        "+ cell_current(gx_into_q, x1i" "- cell_current(gx_into_q, x1i"
        "- cell_current(gx_into_i, x2q" "+ cell_current(gx_into_i, x2q"
        "+ cell_current(gx_into_q, x2i" "- cell_current(gx_into_q, x2i"
    } $text]
    if {$swapped eq $text} { error "the cross-coupling lines were not found" }
    write_file [file join $folder pp_filter_model.sv] $swapped
    return [file join $folder pp_filter_model.sv]
}

proc build_swapped {simulator folder} {
    set source [swapped_model $folder]
    set bench [file join $::root benches model pp_model_tb.sv]
    switch -- $simulator {
        icarus {
            exec iverilog -g2012 -s pp_model_tb -o [file join $folder tb.vvp] $source $bench 2>@1
            return [list vvp -n [file join $folder tb.vvp]]
        }
        verilator {
            exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module pp_model_tb \
                -Mdir [file join $folder obj] -o tb $source $bench >& [file join $folder verilator.log]
            return [list [file join $folder obj tb]]
        }
    }
}

# Ideal parameters put fc at 2.00 MHz exactly; the step and the tone measurement read -0.012 %.
foreach simulator {icarus verilator} {
    set folder [file join $scratch $simulator]
    set built [model::build_testbench $simulator $folder]

    test ideal-fc-$simulator "ideal model fc within 0.05 % of 2.00 MHz ($simulator)" -body {
        lassign [model::measure_fc $built $folder $ideal 9] fc low high
        list [expr {abs($fc / 2e6 - 1) < 5e-4}] [expr {abs(($high - $low) / 0.998e6 - 1) < 0.01}]
    } -result {1 1}

    test ideal-image-$simulator "ideal model image rejection near 36.1 dB ($simulator)" -body {
        set irr [model::image_rejection $built $folder [list +pp_model_params=$ideal +pp_seed=0]]
        expr {abs($irr - 36.1) < 0.2}
    } -result 1

    test swapped-image-$simulator "cross-coupling signs exchanged: the -2 MHz tone passes ($simulator)" -body {
        set built_swapped [build_swapped $simulator [file join $folder swapped]]
        set irr [model::image_rejection $built_swapped [file join $folder swapped] [list +pp_model_params=$ideal +pp_seed=0]]
        expr {$irr < -30}
    } -result 1

    test mismatch-image-$simulator "a 2 % Gx mismatch between I and Q lowers the image rejection ($simulator)" -body {
        set irr [model::image_rejection $built $folder [list +pp_model_params=$ideal +pp_seed=0 +pp_gx_mismatch=0.02]]
        expr {$irr > 30 && $irr < 35.5}
    } -result 1
}

test same-in-both {Icarus and Verilator give the same response} -body {
    set plan "6 5 1.7e6 0.02 0 0 1.7e6 0 0 0\n"
    set first [model::measures [model::run_plan [model::build_testbench icarus [file join $scratch icarus]] \
        [file join $scratch icarus] same $plan [list +pp_model_params=$ideal +pp_seed=3]]]
    set second [model::measures [model::run_plan [model::build_testbench verilator [file join $scratch verilator]] \
        [file join $scratch verilator] same $plan [list +pp_model_params=$ideal +pp_seed=3]]]
    expr {abs([lindex $first 0 1] / [lindex $second 0 1] - 1) < 1e-6}
} -result 1

test defaults-compile {the model alone compiles and runs with its typical defaults} -body {
    set folder [file join $scratch icarus]
    set built [model::build_testbench icarus $folder]
    set points [model::measures [model::run_plan $built $folder defaults "6 5 2e6 0.02 0 0 2e6 0 0 0\n" {}]]
    expr {[lindex $points 0 1] > 0.015 && [lindex $points 0 1] < 0.025}
} -result 1

test controls {xcouple_off gives a lowpass, inputs_short removes the tone} -body {
    set folder [file join $scratch icarus]
    set built [model::build_testbench icarus $folder]
    set plan "6 5 2e6 0.02 0 0 2e6 0 0 0\n"
    set normal [lindex [model::measures [model::run_plan $built $folder normal $plan [list +pp_model_params=$ideal +pp_seed=0]]] 0 1]
    set lowpass [lindex [model::measures [model::run_plan $built $folder lowpass $plan [list +pp_model_params=$ideal +pp_seed=0 +xcouple_off=1]]] 0 1]
    set shorted [lindex [model::measures [model::run_plan $built $folder shorted $plan [list +pp_model_params=$ideal +pp_seed=0 +inputs_short=1]]] 0 1]
    # the real lowpass at 2 MHz is 8 times its cutoff: about 1/16 of the passband
    list [expr {$lowpass / $normal > 0.05 && $lowpass / $normal < 0.08}] [expr {$shorted < 1e-9}]
} -result {1 1}

# Parameter files that the model must refuse
foreach {name edit message} {
    garbled {{gm_code3 6.666667e-06} {gm_code3 6.666667e-06x}} {*is not 'name number'*}
    missing {c_node2 {# c_node2}} {*lacks c_node2*}
    twice {{cubic 0} {c_node1 1e-12
cubic 0}} {*given twice*}
    unknown {offset_sigma offset_sigmas} {*unknown name offset_sigmas*}
} {
    test refuse-$name "the model refuses a parameter file: $name" -body {
        set text [string map $edit [model::read_text $ideal]]
        set path [file join $scratch $name.params]
        write_file $path $text
        set folder [file join $scratch icarus]
        model::run_plan [model::build_testbench icarus $folder] $folder refuse "1 1 2e6 0.02 0 0 2e6 0 0 0\n" [list +pp_model_params=$path]
    } -returnCodes error -match glob -result $message
}

test refuse-absent {the model refuses a parameter file that does not exist} -body {
    set folder [file join $scratch icarus]
    model::run_plan [model::build_testbench icarus $folder] $folder absent "1 1 2e6 0.02 0 0 2e6 0 0 0\n" \
        [list +pp_model_params=[file join $scratch none.params]]
} -returnCodes error -match glob -result {*cannot open parameter file*}

# fc measurement on a known response: a Butterworth bandpass with its edges at fc -+ half
proc bandpass {fc half frequencies} {
    set result {}
    foreach f $frequencies { lappend result [expr {0.5 / sqrt(1 + (($f - $fc) / $half) ** 4)}] }
    return $result
}

proc grid {start step count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result [expr {$start + $step * $k}] }
    return $result
}

test fc-known {centre, edges and peak of a known bandpass} -body {
    set frequencies [grid 1.0e6 5e3 401]
    lassign [model::centre_frequency $frequencies [bandpass 2.13e6 0.41e6 $frequencies]] fc low high peak
    list [expr {abs($fc - 2.13e6) < 500}] [expr {abs($low - 1.72e6) < 2e3}] [expr {abs($high - 2.54e6) < 2e3}] \
        [expr {abs($peak - 0.5) < 1e-6}]
} -result {1 1 1 1}

test fc-lopsided {unequal edges: the mean of the edges, not the peak} -body {
    set frequencies [grid 1.0e6 5e3 401]
    set magnitudes {}
    foreach f $frequencies {
        set half [expr {$f < 1.9e6 ? 0.3e6 : 0.6e6}]
        lappend magnitudes [expr {1.0 / sqrt(1 + (($f - 1.9e6) / $half) ** 4)}]
    }
    lassign [model::centre_frequency $frequencies $magnitudes] fc low high
    list [expr {abs($fc - 2.05e6) < 2e3}] [expr {abs($low - 1.6e6) < 2e3}] [expr {abs($high - 2.5e6) < 2e3}]
} -result {1 1 1}

test fc-outside {an edge outside the sweep fails} -body {
    set frequencies [grid 1.8e6 10e3 61]
    model::centre_frequency $frequencies [bandpass 2.0e6 0.5e6 $frequencies]
} -returnCodes error -match glob -result {*not both inside*}

test fc-order {falling frequencies fail} -body {
    model::centre_frequency {3e6 2e6 1e6} {0.1 1 0.1}
} -returnCodes error -match glob -result {*must rise*}

# Parameter extraction on known inputs
test cubic-known {cubic coefficient back from its own IM3} -body {
    # i = g (x - 0.5 x^3), two tones of 0.1 V: products 3/4 * 0.5 * 0.1^3 against 0.1
    set im3 [expr {20 * log10(0.75 * 0.5 * 0.01)}]
    expr {abs([model::cubic_from_im3 $im3 0.1] - 0.5) < 1e-9}
} -result 1

test cubic-positive {an IM3 above the tones fails} -body {
    model::cubic_from_im3 3 0.07
} -returnCodes error -match glob -result {*not below*}

test sigma-known {offset sigma from hand-made samples, per corner} -body {
    set rows [model::values_csv [file join $root tests cases model_values.csv]]
    list [format %.6f [expr {[model::offset_sigma $rows tt] * 1e3}]] [format %.6f [expr {[model::offset_sigma $rows ss] * 1e3}]] \
        [model::row_value $rows unit_cubic ff]
} -result {2.000000 4.000000 -58.5}

test values-garbled {a values.csv line that is not understood fails} -body {
    set path [file join $scratch garbled.csv]
    write_file $path "row,where,value,unit,netlist\nunit_offset,tt sample 1,1.5mV,mV,schematic\n"
    model::values_csv $path
} -returnCodes error -match glob -result {*not understood*}

test values-missing {a corner without samples fails} -body {
    model::offset_sigma [model::values_csv [file join $root tests cases model_values.csv]] nokit
} -returnCodes error -match glob -result {*0 samples*}

test tables-missing {a unit bench result without one code fails} -body {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        if {$code != 7} { append text "gm_us_code$code = 5.0\n" }
        append text "gout_us_code$code = 0.05\n"
    }
    model::unit_tables [model::figures $text]
} -returnCodes error -match glob -result {*no figure gm_us_code7*}

test figures-garbled {a figure that is not a number fails} -body {
    model::figures "c_pf_1i = 7.2p\n"
} -returnCodes error -match glob -result {*not a number*}

test params-round-trip {a written parameter file reads back} -body {
    set gm {}
    set gout {}
    for {set code 0} {$code < 16} {incr code} {
        lappend gm [expr {(4 + 0.2 * $code) * 1e-6}]
        lappend gout [expr {0.04e-6}]
    }
    set path [file join $scratch round.params]
    write_file $path [model::params_text "round trip" $gm $gout 7.2e-12 7.3e-12 0.28 5e-3]
    set back [model::read_params $path]
    list [dict get $back gm_code15] [dict get $back c_node2] [dict get $back offset_sigma]
} -result {7.000000e-06 7.300000e-12 5.000000e-03}

test params-garbled {the parameter reader refuses a garbled file} -body {
    set path [file join $scratch garbled.params]
    write_file $path [string map {"cubic 0" "cubic zero"} [model::read_text $ideal]]
    model::read_params $path
} -returnCodes error -match glob -result {*is not 'name number'*}

test params-absent {the parameter reader refuses a missing file} -body {
    model::read_params [file join $scratch none.params]
} -returnCodes error -match glob -result {*missing file*}

# The block benches on stand-in cells of known value, in ngspice
proc stub_run {name deck} {
    set folder [file join $::scratch stub]
    file mkdir $folder
    write_file [file join $folder $name.sp] $deck
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $name.sp 2>&1"} output]
    if {$status} { error "ngspice failed: $output" }
    return [model::figures $output]
}

test unit-bench-known {unit bench on a stand-in cell of 4 uS plus 0.5 uS a code and 0.1 uS output conductance} -body {
    set deck [join [list "unit bench on stand-ins" ".param vdd=1.8" \
        ".subckt pp_bias trim0 trim1 trim2 trim3 vbn vbp vcm vdd vss" \
        "vref vcm vss 1.2" "rbn vbn vss 1k" "rbp vbp vss 1k" ".ends" \
        ".subckt pp_gm inp inn outp outn trim0 trim1 trim2 trim3 vbn vbp vdd vss units=1" \
        "* the cell pushes g (inp - inn) into outp and pulls it from outn" \
        "bp outp vss i = -(4u + 0.5u * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / 1.8) * (v(inp) - v(inn))" \
        "bn outn vss i = (4u + 0.5u * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / 1.8) * (v(inp) - v(inn))" \
        "rout outp outn 10meg" ".ends" \
        ".include [file join $::root benches model unit.sp]" ".end" ""] \n]
    lassign [model::unit_tables [stub_run unit $deck]] gm gout
    list [format %.3f [expr {[lindex $gm 0] * 1e6}]] [format %.3f [expr {[lindex $gm 9] * 1e6}]] \
        [format %.3f [expr {[lindex $gout 5] * 1e6}]]
} -result {4.000 8.500 0.100}

test node-bench-known {node bench on stand-in sections of known capacitance} -body {
    set core [model::filter_core_body [model::read_text [file join $::root spice pp_filter.spice]]]
    set deck [join [list "node bench on stand-ins" ".param vdd=1.8" \
        ".subckt pp_bias trim0 trim1 trim2 trim3 vbn vbp vcm vdd vss" "vref vcm vss 1.2" ".ends" \
        ".subckt pp_section1 in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n" \
        "+ n2_i_p n2_i_n n2_q_p n2_q_n trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short" \
        "+ cm_i_out cm_i_in cm_q_out cm_q_in vdd vss" \
        "cfi n1_i_p n1_i_n 5p" "cgip n1_i_p vss 2p" "cgin n1_i_n vss 2p" \
        "cfq n1_q_p n1_q_n 4p" "rdi n1_i_p n1_i_n 100k" ".ends" \
        ".subckt pp_section2 n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n" \
        "+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm_i_out cm_i_in cm_q_out cm_q_in vdd vss" \
        "cfi out_i_p out_i_n 3p" "cfq out_q_p out_q_n 3p" ".ends" \
        ".subckt pp_testmux out_i_p out_i_n out_q_p out_q_n vcm vbn sel0 sel1 atest_p atest_n vdd vss" ".ends" \
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1" "c0 c0 c1 1p" ".ends" \
        $core ".include [file join $::root benches model node_c.sp]" ".end" ""] \n]
    set figures [stub_run nodes $deck]
    # node 1I: 5 pF floating, half of 2 pF a side, 30 fF of top wiring a side; 100 kOhm across
    # node 2I: 3 pF, 0.2 pF of load and 40 fF of wiring a side
    list [format %.3f [model::figure $figures c_pf_1i]] [format %.3f [model::figure $figures g_us_1i]] \
        [format %.3f [model::figure $figures c_pf_1q]] [format %.3f [model::figure $figures c_pf_2i]] \
        [lmap value [model::node_capacitance $figures] {format %.3e $value}]
} -result {6.015 10.000 4.015 3.120 {5.015e-12 3.120e-12}}

test includes-netlist {an include whose cells the netlist defines is dropped, others made absolute} -body {
    set text [model::resolve_includes ".include build/netlist/pp_section1_wired.spice\n.include spice/pp_section2.spice" {pp_section1 pp_gm}]
    list [string match "* .include build/netlist/pp_section1_wired.spice: supplied by*" $text] \
        [string match "*.include [file join $::root spice pp_section2.spice]*" $text]
} -result {1 1}

test core-body {pp_filter_core at top level joins the CMFB pairs} -body {
    set body [model::filter_core_body [model::read_text [file join $::root spice pp_filter.spice]]]
    list [regexp {xsection1 .* cm_1i cm_1i cm_1q cm_1q vdd vss pp_section1} $body] [string match "*.ends*" $body]
} -result {1 0}

cleanupTests
