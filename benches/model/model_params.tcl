# make model: one parameter file a corner from the model bench and the unit's offset and IM3 runs
# Usage: tclsh benches/model/model_params.tcl FOLDER CORNER...

source [file join [file dirname [info script]] model_lib.tcl]

proc rebuild {folder corners} {
    set offsets [model::values_csv [file join $folder offset spec values.csv]]
    set cubics [model::values_csv [file join $folder cubic spec values.csv]]
    set rows {}
    foreach corner $corners {
        set run [file join $folder sim spec model $corner]
        set bench [model::read_params [file join $run model.params]]
        set figures [model::figures [model::read_text [file join $run command.log]]]
        set sigma [model::offset_sigma $offsets $corner]
        set im3 [model::row_value $cubics unit_cubic $corner]
        set cubic [model::cubic_from_im3 $im3 0.07]

        set gm {}
        set gout {}
        for {set code 0} {$code < $model::codes} {incr code} {
            lappend gm [dict get $bench gm_code$code]
            lappend gout [dict get $bench gout_code$code]
        }
        set title "pp_filter_model parameters, corner $corner, from make model (model bench, unit_offset mismatch samples, unit_cubic)"
        model::write_text [file join $folder $corner.params] [model::params_text $title $gm $gout \
            [dict get $bench c_node1] [dict get $bench c_node2] $cubic $sigma]

        set code [model::figure $figures trim_code]
        lappend rows [format "| %s | %d | %.3f | %.4f | %.4f | %.2f | %.3f | %.4f | %.5f | %.4f | %.4f | %.3f |" $corner $code \
            [expr {[lindex $gm $code] * 1e6}] [expr {[lindex $gout $code] * 1e6}] \
            [expr {[dict get $bench c_node1] * 1e12}] [expr {[dict get $bench c_node2] * 1e12}] \
            [expr {$sigma * 1e3}] $cubic \
            [model::figure $figures fc_transistor_mhz] [model::figure $figures fc_model_mhz] \
            [model::figure $figures fc_error_pct] $im3]
    }
    set lines [list "| Corner | Code | gm unit (uS) | gout unit (uS) | C node 1 (pF) | C node 2 (pF) | Offset sigma (mV) | Cubic (1/V2) | fc transistors (MHz) | fc model (MHz) | fc error (%) | Unit IM3 (dBc) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$rows]
    model::write_text [file join $folder summary.md] "[join $lines \n]\n"
    puts [join $lines \n]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/model/model_params.tcl FOLDER CORNER..."
    exit 2
}
if {[catch {rebuild [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "Error: $message"
    exit 1
}
