#!/usr/bin/env tclsh
# Counts how each operating point in ngspice run logs was reached.
#
# Every analysis line "Doing analysis at TEMP" starts one operating point. ngspice tries plain Newton
# first and prints nothing when it converges; otherwise it steps gmin (dynamic, then true), then the
# sources, then falls back on a transient. An argument that is a folder stands for every run.log below
# it. Exit status 0: every point by plain Newton; 1: some point needed stepping, a fallback or failed;
# 2: a log is missing or holds no analysis.

set rungs {
    dynamic  {Note: Starting dynamic gmin stepping}
    true     {Note: Starting true gmin stepping}
    source   {Note: Starting source stepping}
    tran     {Note: Transient op started}
    failed   {The operating point could not be simulated}
}

proc logs_of {path} {
    if {[file isfile $path]} { return [list $path] }
    if {![file isdirectory $path]} { error "no such log or folder: $path" }
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $path *]] {
        if {[file isdirectory $entry]} {
            lappend found {*}[logs_of $entry]
        } elseif {[file tail $entry] eq "run.log"} {
            lappend found $entry
        }
    }
    return $found
}

proc occurrences {text part} {
    set count 0
    set start 0
    while {[set index [string first $part $text $start]] >= 0} {
        incr count
        set start [expr {$index + [string length $part]}]
    }
    return $count
}

# counts of one log as a dict: points and one entry a rung
proc count_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set counts [dict create points [regexp -all -line {^Doing analysis at TEMP} $text]]
    if {[dict get $counts points] == 0} { error "$path: no analysis in the log" }
    foreach {rung line} $::rungs {
        dict set counts $rung [occurrences $text $line]
    }
    return $counts
}

proc main {argv} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/op_count.tcl LOG_OR_FOLDER ..."
        return 2
    }
    set logs {}
    foreach path $argv {
        set found [logs_of $path]
        if {[llength $found] == 0} { error "no run.log under $path" }
        lappend logs {*}$found
    }

    set total [dict create points 0 dynamic 0 true 0 source 0 tran 0 failed 0]
    puts [format "%-60s %6s %7s %4s %6s %4s %6s" log points dynamic true source tran failed]
    foreach log $logs {
        set counts [count_log $log]
        set row [list $log]
        foreach key {points dynamic true source tran failed} {
            lappend row [dict get $counts $key]
            dict incr total $key [dict get $counts $key]
        }
        puts [format "%-60s %6d %7d %4d %6d %4d %6d" {*}$row]
    }
    puts [format "%-60s %6d %7d %4d %6d %4d %6d" total {*}[dict values $total]]

    foreach key {dynamic true source tran failed} {
        if {[dict get $total $key] > 0} { return 1 }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} status]} {
        puts stderr "op_count: $status"
        exit 2
    }
    exit $status
}
