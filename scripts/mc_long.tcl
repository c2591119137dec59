#!/usr/bin/env tclsh
# usage: tclsh scripts/mc_long.tcl SIMFOLDER SAMPLES LOG
# Writes the statistics of the filter and offset mismatch runs under SIMFOLDER (signoff sim --out
# FOLDER, then FOLDER/spec) to LOG.

source [file join [file dirname [info script]] mc_statistics.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/mc_long.tcl SIMFOLDER SAMPLES LOG"
    exit 2
}
lassign $argv folder count log
if {![string is integer -strict $count] || $count < 2} {
    puts stderr "mc_long: SAMPLES must be a whole number of 2 or more"
    exit 2
}

# figure, bench, side of the limit, limit, corners that the specification holds it at
set figures {
    irr_db    filter min 28  {tt ss}
    offset_mv offset max 15  {tt ss}
    idd_ua    filter max 750 {tt}
}

set lines {}
lappend lines "Mismatch runs of the filter and offset benches, $count samples a corner, [mc::netlists $folder]"
lappend lines [format "%-10s %-6s %6s %6s %10s %10s %10s %8s" figure corner runs failed mean sigma worst yield]
set failures {}
if {[catch {
    foreach {name bench side limit held} $figures {
        foreach corner {tt ss} {
            set result [mc::collect $folder $bench $corner $count $name]
            set values [dict get $result values]
            set failed [dict get $result failed]
            foreach sample $failed {
                dict set failures "$bench $corner sample $sample" [dict get $result reasons $sample]
            }
            if {[llength $values] >= 2} {
                set mean [format %.4g [mc::mean $values]]
                set sigma [format %.4g [mc::sigma $values]]
                set worst [format %.4g [mc::worst $values $side]]
            } else {
                lassign {- - -} mean sigma worst
            }
            if {$corner in $held && [llength $values]} {
                set yield [format %.1f%% [mc::yield $values $side $limit [llength $failed]]]
            } elseif {$corner in $held} {
                set yield 0.0%
            } else {
                set yield "no limit"
            }
            lappend lines [format "%-10s %-6s %6d %6d %10s %10s %10s %8s" \
                $name $corner [expr {[llength $values] + [llength $failed]}] [llength $failed] \
                $mean $sigma $worst $yield]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

lappend lines ""
lappend lines "Limits: irr_db at least 28 dB, offset_mv at most 15 mV, idd_ua at most 750 uA (typical only)."
lappend lines "A failed run counts against the yield."
lappend lines "Failed runs: [dict size $failures]"
dict for {run reason} $failures { lappend lines "  $run: $reason" }

set handle [open $log w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit [expr {[dict size $failures] > 0}]
