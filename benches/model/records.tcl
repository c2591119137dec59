# make model-records: IM3 against tone amplitude, image rejection against Gx mismatch and a long
# two-tone spectrum of pp_filter_model, written as tables to a log
# Usage: tclsh benches/model/records.tcl PARAMS FOLDER LOG

source [file join [file dirname [info script]] model_lib.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]

proc db {value} { return [expr {20 * log10($value)}] }

# IM3 as the im3 row takes it: the worst in-band product of I and Q over the weaker tone
proc im3_dbc {points} {
    set worst -1e9
    foreach column {1 2} {
        set level {}
        foreach point $points { lappend level [lindex $point $column] }
        set worst [expr {max($worst, [measure::im3_dbc {*}$level])}]
    }
    return $worst
}

# Spectrum of I over the whole record, at every 100 kHz bin from 0 to 5 MHz
proc spectrum {path} {
    set handle [open $path]
    set time {}
    set values {}
    while {[gets $handle line] >= 0} {
        lassign $line t i
        lappend time $t
        lappend values $i
    }
    close $handle
    set count [llength $values]
    if {$count < 1000} { model::fail "record $path holds $count samples" }
    set result {}
    set two_pi [expr {2 * acos(-1)}]
    for {set bin 0} {$bin <= 50} {incr bin} {
        set frequency [expr {$bin * 100e3}]
        set re 0.0
        set im 0.0
        foreach t $time value $values {
            set phase [expr {$two_pi * $frequency * $t}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im + $value * sin($phase)}]
        }
        set scale [expr {$bin == 0 ? 1.0 / $count : 2.0 / $count}]
        lappend result [list $frequency [expr {$scale * hypot($re, $im)}]]
    }
    return $result
}

proc records {params folder log} {
    set started [clock seconds]
    set command [model::build_testbench icarus $folder]
    set base [list +pp_model_params=$params +trim=9 +pp_seed=1]
    set lines {}
    lappend lines "# pp_filter_model records (model, not transistors)" ""
    lappend lines "Parameters: $params, the typical corner as make model writes it:"
    foreach line [split [model::read_text $params] \n] {
        if {[string match "#*" $line]} { lappend lines "  [string trim $line {# }]" }
    }
    set values [model::read_params $params]
    lappend lines [format "  gm of the unit %.3f uS and output conductance %.4f uS at code 9, node C %.3f and %.3f pF," \
        [expr {[dict get $values gm_code9] * 1e6}] [expr {[dict get $values gout_code9] * 1e6}] \
        [expr {[dict get $values c_node1] * 1e12}] [expr {[dict get $values c_node2] * 1e12}]]
    lappend lines [format "  cubic %.4f /V2, unit offset sigma %.2f mV" [dict get $values cubic] [expr {[dict get $values offset_sigma] * 1e3}]]
    lappend lines "Trim code 9, offsets drawn with seed 1, Icarus Verilog, step 5 ns. Tones are complex:" \
        "+f is I = A cos, Q = A sin, with A the differential peak of each tone." ""

    # IM3 against tone amplitude
    lappend lines "## IM3, tones at +1.9 and +2.1 MHz, products at +1.7 and +2.3 MHz" ""
    lappend lines "| Tone (mV peak) | Weaker tone out (mV) | IM3 (dBc) |" "|---|---|---|"
    foreach amplitude {0.010 0.020 0.035 0.050 0.070 0.100 0.140} {
        set plan [format "6 10 1.9e6 %g 2.1e6 %g 1.9e6 2.1e6 1.7e6 2.3e6\n" $amplitude $amplitude]
        set points [model::measures [model::run_plan $command $folder im3 $plan $base]]
        set weaker [expr {min([lindex $points 0 1], [lindex $points 1 1], [lindex $points 0 2], [lindex $points 1 2])}]
        lappend lines [format "| %.0f | %.2f | %.1f |" [expr {$amplitude * 1e3}] [expr {$weaker * 1e3}] [im3_dbc $points]]
    }
    lappend lines ""

    # image rejection against the Gx mismatch between I and Q
    lappend lines "## Image rejection against Gx mismatch between I and Q, 20 mV tones at +2 and -2 MHz" ""
    lappend lines "| Gx mismatch (%) | Image rejection (dB) |" "|---|---|"
    foreach mismatch {0 0.005 0.01 0.02 0.03 0.05} {
        set irr [model::image_rejection $command $folder [concat $base +pp_gx_mismatch=$mismatch]]
        lappend lines [format "| %.1f | %.2f |" [expr {$mismatch * 100}] $irr]
    }
    lappend lines ""

    # long two-tone record and its spectrum
    set record [file join $folder two_tone.txt]
    set plan "10 200 1.9e6 0.07 2.1e6 0.07 1.9e6 2.1e6 1.7e6 2.3e6\n"
    model::run_plan $command $folder spectrum $plan [concat $base +record=$record]
    set bins [spectrum $record]
    set reference [lindex $bins 19 1]
    lappend lines "## Spectrum of I, tones of 70 mV at +1.9 and +2.1 MHz, 200 us after 10 us" ""
    lappend lines "Bins of 100 kHz from 0 to 5 MHz; lines at -140 dBc or below are left out." ""
    lappend lines "| Frequency (MHz) | Level (dBc, to the 1.9 MHz tone) |" "|---|---|"
    foreach bin $bins {
        lassign $bin frequency amplitude
        if {$amplitude <= 0} { continue }
        set level [db [expr {$amplitude / $reference}]]
        if {$level > -140} { lappend lines [format "| %.1f | %.1f |" [expr {$frequency / 1e6}] $level] }
    }
    lappend lines "" "Run time: [expr {[clock seconds] - $started}] s."
    model::write_text $log "[join $lines \n]\n"
    puts [join $lines \n]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/model/records.tcl PARAMS FOLDER LOG"
    exit 2
}
if {[catch {records {*}$argv} message]} {
    puts stderr "Error: $message"
    exit 1
}
