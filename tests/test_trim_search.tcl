# Successive approximation against the full sweep of benches/lib/trim_search.ctl, on tables of fc by code

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

::tcltest::configure -tmpdir [file join $root build tests_trim]
file mkdir [file join $root build tests_trim]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc occurrences {text part} {
    set count 0
    set start 0
    while {[set index [string first $part $text $start]] >= 0} {
        incr count
        set start [expr {$index + 1}]
    }
    return $count
}

# every edit must find its text exactly once, so that a stale edit cannot pass unnoticed
proc edit_deck {deck edits} {
    foreach {from to} $edits {
        set count [occurrences $deck $from]
        if {$count != 1} { error "edit '$from' found $count times" }
        set deck [string map [list $from $to] $deck]
    }
    return $deck
}

# tests/cases/trim_search_table.sp in a scratch folder, in one search mode; returns exit code and output
proc search {sweep {edits {}}} {
    set folder [file join [::tcltest::temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    file link -symbolic [file join $folder benches] [file join $::root benches]
    set handle [open [file join $::root tests cases trim_search_table.sp]]
    set deck [read $handle]
    close $handle
    set deck [edit_deck $deck [concat [list "let trim_sweep = 0" "let trim_sweep = $sweep"] $edits]]
    write_file [file join $folder deck.sp] $deck
    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} output options]
    if {$code} { set code [lindex [dict get $options -errorcode] end] }
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no figure $name" }
    return $value
}

# the codes that the successive approximation ran, in order
proc trials {output} {
    set codes {}
    foreach {-> code} [regexp -all -inline -line {^trim trial: code (\d+),} $output] { lappend codes $code }
    return $codes
}

# code, fc in MHz to 1 kHz, AC runs and the trials of each mode
proc both {args} {
    set result {}
    foreach sweep {0 1} {
        lassign [search $sweep {*}$args] code output
        if {$code} { error "search failed:\n$output" }
        lappend result [figure $output trim_code] [format %.3f [figure $output fc_mhz]] \
            [figure $output trim_ac_runs] [trials $output]
    }
    return $result
}

# the table's fc is 1.60 + 0.05 x code MHz; each result reads: SAR code, fc, runs, trials, then the
# full sweep's code, fc, runs and (no) trials
test trim-sar-1 {monotone table, target 2.02 MHz: both take code 8, the lower and nearer neighbour} -body {
    both
} -result {8 2.000 4 {8 12 10 9} 8 2.000 16 {}}

test trim-sar-2 {monotone table, target 2.04 MHz: both take code 9, the upper and nearer neighbour} -body {
    both {"let fc_target = 2.02e6" "let fc_target = 2.04e6"}
} -result {9 2.050 4 {8 12 10 9} 9 2.050 16 {}}

test trim-sar-3 {every code above the target: code 0 is run fifth and taken} -body {
    both {"let fc_target = 2.02e6" "let fc_target = 1.0e6"}
} -result {0 1.600 5 {8 4 2 1 0} 0 1.600 16 {}}

test trim-sar-4 {every code below the target: code 15 in four runs} -body {
    both {"let fc_target = 2.02e6" "let fc_target = 3.0e6"}
} -result {15 2.350 4 {8 12 14 15} 15 2.350 16 {}}

# one falling step: codes 7, 8 and 9 read 2.01, 1.96 and 2.03 MHz against a 2.00 MHz target
test trim-sar-5 {one non-monotone step: the sweep takes code 7, the successive approximation code 9} -body {
    both {"let fc_target = 2.02e6" "let fc_target = 2.0e6" "trim_code==7 ? 1.95" "trim_code==7 ? 2.01"
        "trim_code==8 ? 2.00" "trim_code==8 ? 1.96" "trim_code==9 ? 2.05" "trim_code==9 ? 2.03"}
} -result {9 2.030 4 {8 12 10 9} 7 2.010 16 {}}

# code 8 has no edges; target 2.01 MHz between code 7 (1.95) and code 9 (2.05)
test trim-sar-6 {a code with no edges counts as above: the sweep takes 9, the successive approximation 7} -body {
    both {"let fc_target = 2.02e6" "let fc_target = 2.01e6" "flat_code=-1" "flat_code=8"}
} -result {7 1.950 4 {8 4 6 7} 9 2.050 16 {}}

test trim-sar-7 {no code with edges fails either search} -body {
    set result {}
    foreach sweep {0 1} {
        lassign [search $sweep {"flat_code=-1" "flat_code={trim_code}"}] code output
        lappend result [expr {$code != 0}] [string match "*Error: trim search found no code*" $output] \
            [regexp -line {^trim_code = } $output]
    }
    set result
} -result {1 1 0 1 1 0}

test trim-sar-8 {a strict search fails when the code taken is more than 5 % off} -body {
    lassign [search 0 {"let fc_target = 2.02e6" "let fc_target = 3.0e6" "let trim_strict = 0" "let trim_strict = 1"}] \
        code output
    list [expr {$code != 0}] [string match "*Error: no trim code brings fc within 5 %*" $output]
} -result {1 1}

test trim-sar-9 {a stale edit of the deck is refused} -body {
    search 0 {"let fc_target = 9.99e6" "let fc_target = 1.0e6"}
} -returnCodes error -match glob -result {*found 0 times*}

foreach folder [glob -nocomplain -directory [file join $root build tests_trim] run*] { file delete -force $folder }
cleanupTests
file delete -force [file join $root build tests_trim]
if {$::tcltest::numTests(Failed)} { exit 1 }
