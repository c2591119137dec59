# Known-answer tests of the mismatch statistics that make mc-long writes

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mc_statistics.tcl]

::tcltest::configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a signoff sim folder with one post.log a sample; {} leaves a sample's figure out
proc runs {bench corner name values} {
    set folder [file join [::tcltest::temporaryDirectory] mc[clock microseconds]]
    set sample 0
    foreach value $values {
        incr sample
        set run [file join $folder $bench ${corner}_sample_$sample]
        if {$value eq "none"} {
            file mkdir $run
            write_file [file join $run run.log] "Error: no convergence in transient op\n"
        } else {
            write_file [file join $run post.log] "other = 1\n$name = $value\n"
        }
    }
    return $folder
}

test stat-1 {mean and sample sigma of known samples} -body {
    list [mc::mean {1 2 3 4}] [format %.6f [mc::sigma {1 2 3 4}]]
} -result {2.5 1.290994}

test stat-2 {a sigma scaled by 2 reads twice} -body {
    format %.6f [expr {[mc::sigma {2 4 6 8}] / [mc::sigma {1 2 3 4}]}]
} -result 2.000000

test worst-1 {worst against a lower limit, lowest first and last} -body {
    list [mc::worst {29.5 33 31} min] [mc::worst {33 31 29.5} min]
} -result {29.5 29.5}

test worst-2 {worst against an upper limit, highest first and last} -body {
    list [mc::worst {16.2 3 -4} max] [mc::worst {-4 3 16.2} max]
} -result {16.2 16.2}

test yield-1 {yield counts failed runs against it} -body {
    list [mc::yield {30 27 29 31} min 28 0] [mc::yield {30 27 29 31} min 28 1] [mc::yield {10 16} max 15 0]
} -result {75.0 60.0 50.0}

test garbled-1 {a garbled value fails} -body {
    mc::mean {1 2 x}
} -returnCodes error -match glob -result {*'x' is not a number*}

test garbled-2 {no values fail} -body {
    mc::sigma {}
} -returnCodes error -match glob -result {*no values*}

test garbled-3 {an unknown side fails} -body {
    mc::worst {1 2} low
} -returnCodes error -match glob -result {*min or max*}

test collect-1 {figures of every sample, a failed run counted and listed} -body {
    set folder [runs offset tt offset_mv {2.5 none 7.25 1.0}]
    set result [mc::collect $folder offset tt 4 offset_mv]
    list [dict get $result values] [dict get $result failed] [dict get $result reasons 2]
} -result {{2.5 7.25 1.0} 2 {Error: no convergence in transient op}}

test collect-2 {a sample beyond the runs is a failed run} -body {
    set folder [runs offset tt offset_mv {2.5 3.5}]
    dict get [mc::collect $folder offset tt 3 offset_mv] failed
} -result 3

test collect-3 {a garbled figure in a post.log fails} -body {
    set folder [runs filter ss irr_db {33.1 nan?}]
    mc::collect $folder filter ss 2 irr_db
} -returnCodes error -match glob -result {*irr_db is 'nan?', not a number*}

test collect-4 {a bench with no runs fails} -body {
    set folder [runs filter ss irr_db {33.1}]
    mc::collect $folder offset ss 1 offset_mv
} -returnCodes error -match glob -result {*no runs of offset*}

test log-1 {the log gives mean, sigma, worst and yield, and lists a failed run} -body {
    set folder [file join [::tcltest::temporaryDirectory] mc[clock microseconds]]
    foreach {corner sample irr idd} {tt 1 30 700 tt 2 27 720 tt 3 29 740 tt 4 31 760
                                     ss 1 33 600 ss 2 34 610 ss 3 35 620} {
        write_file [file join $folder filter ${corner}_sample_$sample post.log] "irr_db = $irr\nidd_ua = $idd\n"
    }
    write_file [file join $folder filter ss_sample_4 run.log] "Error: measure irr failed\n"
    foreach {corner sample offset} {tt 1 1 tt 2 2 tt 3 3 tt 4 16 ss 1 1 ss 2 2 ss 3 3 ss 4 4} {
        write_file [file join $folder offset ${corner}_sample_$sample post.log] "offset_mv = $offset\n"
    }
    set log [file join $folder mc_long.log]
    set code [catch {exec tclsh [file join $::root scripts mc_long.tcl] $folder 4 $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    list $code [regexp -line {^irr_db\s+tt\s+4\s+0\s+29.25\s+1.708\s+27\s+75.0%$} $text] \
        [regexp -line {^irr_db\s+ss\s+4\s+1\s+34\s+1\s+33\s+75.0%$} $text] \
        [regexp -line {^offset_mv\s+tt\s+4\s+0\s+5.5\s+7.047\s+16\s+75.0%$} $text] \
        [regexp -line {^idd_ua\s+tt\s+4\s+0\s+730\s+25.82\s+760\s+75.0%$} $text] \
        [regexp -line {^idd_ua\s+ss\s+4\s+1\s+610\s+10\s+620\s+no limit$} $text] \
        [regexp -line {Failed runs: 1} $text] [regexp {filter ss sample 4: Error: measure irr failed} $text]
} -result {1 1 1 1 1 1 1 1}

test log-2 {a missing run folder fails the script} -body {
    exec tclsh [file join $::root scripts mc_long.tcl] [file join [::tcltest::temporaryDirectory] nothing] 4 \
        [file join [::tcltest::temporaryDirectory] nothing.log]
} -returnCodes error -match glob -result {*no runs of filter*}

test log-3 {the log says what the runs simulated, from their cells} -body {
    set folder [runs filter tt irr_db {30 31}]
    set before [mc::netlists $folder]
    write_file [file join $folder filter tt_sample_1 cells.spice] ".subckt pp_gm a b\n.ends\n"
    set schematic [mc::netlists $folder]
    write_file [file join $folder filter tt_sample_1 cells.spice] "* pp_section1, extracted by Magic\n.subckt pp_section1 a\n.ends\n"
    set one [mc::netlists $folder]
    write_file [file join $folder filter tt_sample_1 cells.spice] [join {
        "* pp_section2, extracted by Magic" ".subckt pp_section2 a" ".ends"
        "* pp_bias, extracted by Magic" ".subckt pp_bias a" ".ends"
        "* pp_section1, extracted by Magic" ".subckt pp_section1 a" ".ends"} \n]
    list $before $schematic $one [mc::netlists $folder]
} -result {{netlists not recorded} schematic {pp_section1 extracted, the other cells schematic} {pp_bias, pp_section1 and pp_section2 extracted, the other cells schematic}}

foreach folder [glob -nocomplain -directory [::tcltest::temporaryDirectory] mc*] {
    file delete -force $folder
}
cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
