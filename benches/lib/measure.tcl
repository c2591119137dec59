# Measurements on ngspice wrdata tables

namespace eval measure {
    namespace export *
}

proc measure::fail {message} {
    return -code error -errorcode MEASURE "measure: $message"
}

# wrdata with wr_singlescale and wr_vecnames: one header line, then one row of numbers per point
proc measure::read_table {path} {
    if {![file exists $path]} { fail "missing table $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} { fail "$path has no data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} { fail "$path has no vector names in its header" }
    foreach name $names { set columns($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { fail "$path line $row: [llength $values] values, $width names" }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    set table {}
    foreach name $names { dict set table $name $columns($name) }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} { fail "no column '$name' (have: [dict keys $table])" }
    return [dict get $table $name]
}

# time average by the trapezoid rule
proc measure::mean {time values} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} { fail "mean needs two equal lists" }
    set area 0.0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set dt [expr {[lindex $time $i] - [lindex $time $i-1]}]
        if {$dt <= 0} { fail "time does not increase at point $i" }
        set area [expr {$area + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
    }
    return [expr {$area / ([lindex $time end] - [lindex $time 0])}]
}

# amplitude and phase (degrees, of a cosine) of the tone at frequency over whole periods
proc measure::tone {time values frequency} {
    if {$frequency <= 0} { fail "tone frequency must be positive" }
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    set periods [expr {$span * $frequency}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3} {
        fail "window of [format %.4g $span] s is not a whole number of periods at $frequency Hz"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set cosine {}
    set sine {}
    foreach t $time v $values {
        lappend cosine [expr {$v * cos($omega * $t)}]
        lappend sine [expr {$v * sin($omega * $t)}]
    }
    set a [expr {2 * [mean $time $cosine]}]
    set b [expr {2 * [mean $time $sine]}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180 / acos(-1)}]]
}

proc measure::amplitude {time values frequency} {
    return [lindex [tone $time $values $frequency] 0]
}

proc measure::db {ratio} {
    if {$ratio <= 0} { fail "no decibels of $ratio" }
    return [expr {20 * log10($ratio)}]
}

# image rejection: the lower of the I and Q ratios
proc measure::image_rejection_db {plus_i plus_q minus_i minus_q} {
    foreach value [list $plus_i $plus_q $minus_i $minus_q] {
        if {$value <= 0} { fail "image rejection needs positive amplitudes" }
    }
    return [expr {min([db [expr {$plus_i / $minus_i}]], [db [expr {$plus_q / $minus_q}]])}]
}

# image rejection and gain from the +f and -f tables of the tone runs: time, out_i, out_q and in_i
proc measure::tone_figures {plus minus frequency} {
    foreach run {plus minus} {
        set table [set $run]
        set time [column $table time]
        foreach channel {out_i out_q in_i} {
            set amplitude($run,$channel) [amplitude $time [column $table $channel] $frequency]
        }
    }
    return [run_figures amplitude]
}

# the same from the +f and -f tables of the AC runs: one point at frequency, real and imaginary parts
proc measure::ac_figures {plus minus frequency} {
    foreach run {plus minus} {
        set table [set $run]
        set points [column $table frequency]
        if {[llength $points] != 1} { fail "[llength $points] AC points in the $run run, one expected" }
        if {abs([lindex $points 0] / double($frequency) - 1) > 1e-9} {
            fail "the $run run is at [lindex $points 0] Hz, not $frequency Hz"
        }
        foreach channel {out_i out_q in_i} {
            set amplitude($run,$channel) [expr {hypot([lindex [column $table ${channel}_re] 0], \
                [lindex [column $table ${channel}_im] 0])}]
        }
    }
    return [run_figures amplitude]
}

# gain is out_i over the differential source voltage ahead of the source resistors, +f run
proc measure::run_figures {name} {
    upvar 1 $name amplitude
    if {$amplitude(plus,in_i) <= 0} { fail "no input in the +f run" }
    return [dict create \
        irr_db [image_rejection_db $amplitude(plus,out_i) $amplitude(plus,out_q) \
            $amplitude(minus,out_i) $amplitude(minus,out_q)] \
        gain_db [db [expr {$amplitude(plus,out_i) / $amplitude(plus,in_i)}]]]
}

proc measure::worst_abs {args} {
    if {![llength $args]} { fail "worst of nothing" }
    set worst 0.0
    foreach value $args {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# linear interpolation of a sampled curve
proc measure::at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { fail "$x outside [lindex $xs 0] to [lindex $xs end]" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# rms of a noise density (V/sqrt(Hz)) from f_low to f_high
proc measure::band_rms {frequency density f_low f_high} {
    if {[llength $frequency] != [llength $density] || [llength $frequency] < 2} {
        fail "band_rms needs two equal lists"
    }
    if {$f_high <= $f_low} { fail "empty band" }
    set points [list $f_low [expr {[at $frequency $density $f_low] ** 2}]]
    foreach f $frequency s $density {
        if {$s < 0} { fail "negative noise density at $f Hz" }
        if {$f > $f_low && $f < $f_high} { lappend points $f [expr {$s * $s}] }
    }
    lappend points $f_high [expr {[at $frequency $density $f_high] ** 2}]
    set total 0.0
    foreach {f0 p0} [lrange $points 0 end-2] {f1 p1} [lrange $points 2 end] {
        set total [expr {$total + 0.5 * ($f1 - $f0) * ($p0 + $p1)}]
    }
    return [expr {sqrt($total)}]
}

# noise put on I and Q independently that gives the measured output noise of I
proc measure::input_noise {output_rms gain_plus} {
    if {$gain_plus <= 0} { fail "passband gain must be positive" }
    return [expr {sqrt(2) * $output_rms / $gain_plus}]
}

# third-order products against the tones: the worst product over the weaker tone
proc measure::im3_dbc {tone_low tone_high product_low product_high} {
    return [db [expr {max($product_low, $product_high) / min($tone_low, $tone_high)}]]
}

proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# gain match of two channels in dB, whichever is larger
proc measure::gain_match_db {gain_a gain_b} {
    return [expr {abs([db $gain_a] - [db $gain_b])}]
}

# share of a change at the pins that reaches the output, in percent
proc measure::through_pct {out_before out_after pins_before pins_after} {
    foreach value [list $out_before $out_after $pins_before $pins_after] {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
    }
    set step [expr {double($pins_after) - $pins_before}]
    if {abs($step) < 1e-3} { fail "no step at the pins ([format %.3g $step] V)" }
    return [expr {100.0 * ($out_after - $out_before) / $step}]
}

# what reaches the other channel, against the channel's own output
proc measure::leakage_db {own cross} {
    foreach value [list $own $cross] {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
    }
    if {$own <= 0} { fail "leakage needs a positive own gain" }
    if {$cross <= 0} { fail "leakage needs a positive cross gain, not $cross" }
    return [db [expr {double($cross) / $own}]]
}

# a figure printed once in a run log as NAME = value
proc measure::logged {log name} {
    if {![file exists $log]} { fail "missing run log $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line "^${name} = (\\S+)\\s*\$" $text]
    if {![llength $found]} { fail "no $name in $log" }
    if {[llength $found] > 2} { fail "$name is printed more than once in $log" }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$name is '$value', not a number"
    }
    return $value
}

# a figure printed once for each trim code as NAME_codeN = value, codes 0 to 15, from a run log
proc measure::by_code {log name} {
    if {![file exists $log]} { fail "missing run log $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values {}
    foreach {line code value} [regexp -all -inline -line "^${name}_code(\\d+) = (\\S+)\\s*\$" $text] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "${name}_code$code is '$value', not a number"
        }
        if {[dict exists $values $code]} { fail "${name}_code$code is printed twice" }
        dict set values $code $value
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $values $code]} { fail "no ${name}_code$code in $log" }
    }
    if {[dict size $values] != 16} { fail "$name has codes outside 0 to 15" }
    return [lmap code [lsort -integer [dict keys $values]] { dict get $values $code }]
}

# a trim curve in code order: last over first, and the largest and smallest rise from one code to
# the next in percent (negative where a code falls below the one before)
proc measure::trim_steps {values} {
    if {[llength $values] < 2} { fail "a trim curve needs two codes or more" }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} { fail "trim curve value '$value' is not positive" }
    }
    set steps {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend steps [expr {100.0 * ($high / $low - 1)}]
    }
    return [dict create ratio [expr {double([lindex $values end]) / [lindex $values 0]}] \
        step_max_pct [::tcl::mathfunc::max {*}$steps] step_min_pct [::tcl::mathfunc::min {*}$steps]]
}

proc measure::highest {args} {
    if {![llength $args]} { fail "highest of nothing" }
    foreach value $args {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
    }
    return [::tcl::mathfunc::max {*}$args]
}

proc measure::lowest {args} {
    if {![llength $args]} { fail "lowest of nothing" }
    foreach value $args {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
    }
    return [::tcl::mathfunc::min {*}$args]
}

# intervals where a logic waveform lies above threshold, edges interpolated
proc measure::high_windows {time values threshold} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} { fail "high_windows needs two equal lists" }
    if {[lindex $values 0] > $threshold} { fail "the signal is high at the start of the run" }
    set windows {}
    set rise {}
    for {set i 1} {$i < [llength $time]} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($v0 > $threshold) == ($v1 > $threshold)} { continue }
        set t0 [lindex $time $i-1]
        set t1 [lindex $time $i]
        set crossing [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        if {$v1 > $threshold} {
            set rise $crossing
        } else {
            lappend windows [list $rise $crossing]
            set rise {}
        }
    }
    if {$rise ne {}} { fail "the signal is still high at the end of the run" }
    return $windows
}

# indices of the points from t_start to t_end
proc measure::span_indices {time t_start t_end} {
    set first -1
    set last -1
    set i 0
    foreach t $time {
        if {$t >= $t_start && $t <= $t_end} {
            if {$first < 0} { set first $i }
            set last $i
        }
        incr i
    }
    if {$first < 0 || $last <= $first} { fail "no points from $t_start to $t_end s" }
    return [list $first $last]
}

# from the first point at or after t_start, the most whole periods of frequency that end by t_end
proc measure::whole_periods {time t_start t_end frequency} {
    lassign [span_indices $time $t_start $t_end] first last
    set t0 [lindex $time $first]
    set periods [expr {int(floor(([lindex $time $last] - $t0) * $frequency + 1e-6))}]
    if {$periods < 1} { fail "less than one period of $frequency Hz from $t_start to $t_end s" }
    set end [nearest_index $time [expr {$t0 + $periods / double($frequency)}] $first $last]
    return [list $first $end $periods]
}

proc measure::nearest_index {time t first last} {
    set best $first
    for {set i $first} {$i <= $last} {incr i} {
        if {abs([lindex $time $i] - $t) < abs([lindex $time $best] - $t)} { set best $i }
    }
    return $best
}

# highest less lowest value from t_start to t_end
proc measure::peak_to_peak {time values t_start t_end} {
    if {[llength $time] != [llength $values]} { fail "peak_to_peak needs two equal lists" }
    lassign [span_indices $time $t_start $t_end] first last
    set slice [lrange $values $first $last]
    return [expr {[highest {*}$slice] - [lowest {*}$slice]}]
}

# amplitude of the tone over the whole periods that fit from t_start to t_end
proc measure::window_amplitude {time values t_start t_end frequency} {
    if {[llength $time] != [llength $values]} { fail "window_amplitude needs two equal lists" }
    lassign [whole_periods $time $t_start $t_end $frequency] first end
    return [amplitude [lrange $time $first $end] [lrange $values $first $end] $frequency]
}

# The filter after power-up, from one transient table (time, out_i, out_q, in_i): the idle swing of
# the outputs, the worse of I and Q in volts, and image rejection and gain from the +f and -f windows.
# windows holds swing_from, swing_to, plus_from, plus_to, minus_from and minus_to in seconds.
proc measure::power_up_figures {table windows frequency} {
    foreach key {swing_from swing_to plus_from plus_to minus_from minus_to} {
        if {![dict exists $windows $key]} { fail "no $key in the schedule of the run" }
        set $key [dict get $windows $key]
    }
    if {!($swing_to <= $plus_from && $plus_to <= $minus_from)} {
        fail "the windows of the run overlap or are out of order"
    }
    set time [column $table time]
    set swing 0.0
    foreach channel {out_i out_q} {
        set swing [expr {max($swing, [peak_to_peak $time [column $table $channel] $swing_from $swing_to])}]
    }
    foreach run {plus minus} {
        foreach channel {out_i out_q in_i} {
            set amplitude($run,$channel) [window_amplitude $time [column $table $channel] \
                [set ${run}_from] [set ${run}_to] $frequency]
        }
    }
    return [dict merge [dict create swing $swing] [run_figures amplitude]]
}
