# Statistics of mismatch runs: figures read from each sample's post.log, mean, sigma, worst and yield

namespace eval mc {
    namespace export *
}

proc mc::fail {message} {
    return -code error -errorcode MC "mc_long: $message"
}

proc mc::numbers {values} {
    if {![llength $values]} { fail "no values" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
    }
    return $values
}

proc mc::mean {values} {
    numbers $values
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# sample standard deviation; one value has none
proc mc::sigma {values} {
    numbers $values
    if {[llength $values] < 2} { fail "sigma needs two values" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# the worst value against a lower limit (min) or an upper one (max)
proc mc::worst {values side} {
    numbers $values
    switch -- $side {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { fail "a worst side must be min or max, not '$side'" }
    }
}

# share of all runs, failed runs included, that meet the limit
proc mc::yield {values side limit failed} {
    numbers $values
    set pass 0
    foreach value $values {
        if {($side eq "min" && $value >= $limit) || ($side eq "max" && $value <= $limit)} { incr pass }
    }
    return [expr {100.0 * $pass / ([llength $values] + $failed)}]
}

# one figure from a post.log; an absent figure returns {}, a garbled one fails
proc mc::figure {path name} {
    if {![file exists $path]} { return {} }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp "^$name = (.*)\$" [string trim $line] -> value]} {
            if {![string is double -strict $value]} { fail "$path: $name is '$value', not a number" }
            return $value
        }
    }
    return {}
}

# figures of samples 1 to count of one bench at one corner under a signoff sim folder;
# returns a dict: values, failed (sample numbers) and reasons (sample -> text)
proc mc::collect {folder bench corner count name} {
    if {![file isdirectory [file join $folder $bench]]} { fail "no runs of $bench in $folder" }
    set values {}
    set failed {}
    set reasons {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set run [file join $folder $bench ${corner}_sample_$sample]
        if {![file isdirectory $run]} {
            lappend failed $sample
            dict set reasons $sample "no run folder"
            continue
        }
        set value [figure [file join $run post.log] $name]
        if {$value eq ""} {
            lappend failed $sample
            dict set reasons $sample [last_words $run]
            continue
        }
        lappend values $value
    }
    return [dict create values $values failed $failed reasons $reasons]
}

# the last error line of a failed run, for the log
proc mc::last_words {run} {
    foreach log {post.log run.log} {
        set path [file join $run $log]
        if {![file exists $path]} { continue }
        set handle [open $path]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        foreach line [lreverse $lines] {
            if {[regexp -nocase {error|fail|abort|not } $line]} { return [string trim $line] }
        }
    }
    return "no $run/post.log figure"
}

# what the runs simulated, from the cells of one run (every run of a folder has the same)
proc mc::netlists {folder} {
    set cells [lindex [lsort [glob -nocomplain -directory $folder */*/cells.spice]] 0]
    if {$cells eq ""} { return "netlists not recorded" }
    set handle [open $cells]
    set text [read $handle]
    close $handle
    set cells [lsort -unique [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic} $text] { set cell }]]
    if {![llength $cells]} { return "schematic" }
    if {[llength $cells] == 1} { return "[lindex $cells 0] extracted, the other cells schematic" }
    return "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end] extracted, the other cells schematic"
}
