# scripts/nodesets.tcl on operating points typed from known functions of vdd, temperature and trim code

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts nodesets.tcl]
set section [file join $root tests cases nodesets pp_section1.spice]
set section2 [file join $root tests cases nodesets pp_section2.spice]
set bias [file join $root tests cases nodesets pp_bias.spice]
set views [list $section $section2 $bias]
source $script

::tcltest::configure -tmpdir [file join $root build tests_nodesets]
file mkdir [file join $root build tests_nodesets]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a + b (vdd - 1.8) + c t + d t^2 + e k + f k^2 + g x + h s for each test node
set known {
    vbn_test {0.65 0.5 -1.2e-3 2e-6 0.01 -3e-4 0.02 -0.05}
    out_test {1.2 0.9 4e-4 -1e-6 -0.004 5e-4 -0.03 0.07}
}

proc value {coefficients vdd temperature code xcouple short} {
    lassign $coefficients a b c d e f g h
    set t [expr {$temperature - 27.0}]
    set k [expr {$code - 7.5}]
    return [expr {$a + $b * ($vdd - 1.8) + $c * $t + $d * $t * $t + $e * $k + $f * $k * $k + $g * $xcouple + $h * $short}]
}

# one folder a corner, as signoff lays them out, with an op file a setting as benches/op/nodesets.sp runs them
proc make_points {folder {corners {{1.71 -40} {1.89 -40} {1.8 27} {1.71 85} {1.89 85}}} {extra {}}} {
    file delete -force $folder
    foreach corner $corners {
        lassign $corner vdd temperature
        set run [file join $folder "c${vdd}_$temperature"]
        file mkdir $run
        set point 0
        foreach {code xcouple short} {0 0 0  8 0 0  15 0 0  8 1 0  8 0 1} {
            set lines [list "vdd = $vdd" "xcouple_off = [expr {$xcouple * $vdd}]" "inputs_short = [expr {$short * $vdd}]"]
            foreach bit {0 1 2 3} {
                lappend lines "trim$bit = [expr {($code >> $bit) & 1 ? $vdd : 0.0}]"
            }
            lappend lines "src_i_p = 1.2" "xdut.xcore.xsection1.x12.x0.rb = 0.3" "vsupply#branch = -4.1e-04"
            dict for {name coefficients} $::known {
                lappend lines "$name = [value $coefficients $vdd $temperature $code $xcouple $short]"
            }
            lappend lines {*}$extra "temperature = $temperature"
            write_file [file join $run op_point$point.txt] [join $lines \n]\n
            incr point
        }
    }
    return $folder
}

proc close_to {got expected tolerance} {
    foreach x $got y $expected {
        if {abs($x - $y) > $tolerance * max(abs($y), 1e-6)} { return "$got against $expected" }
    }
    return ok
}

test fit-1 {the fit recovers each node's coefficients, signs included} -body {
    set fit [nodesets::fit [nodesets::points_of [make_points [file join [temporaryDirectory] points]]]]
    list [close_to [dict get $fit vbn_test] [dict get $known vbn_test] 1e-6] \
        [close_to [dict get $fit out_test] [dict get $known out_test] 1e-6]
} -result {ok ok}

test fit-2 {held nodes, resistor inner nodes and branch currents get no nodeset} -body {
    lsort [dict keys [nodesets::fit [nodesets::points_of [make_points [file join [temporaryDirectory] points]]]]]
} -result {out_test vbn_test}

test section-1 {the nets of pp_section1 are its ports and the nets of its lines, up to .ends} -body {
    nodesets::section_nets $section
} -result {gin_i_n gin_i_p in_i_n in_i_p keep_i n1_i_n n1_i_p series_b trim0 vdd vss}

test section-2 {a file with no pp_section1 fails} -body {
    set path [file join [temporaryDirectory] no_section.spice]
    write_file $path ".subckt other a b\nr1 a b 1k\n.ends\n"
    catch {nodesets::section_nets $path} message
    set message
} -match glob -result {*holds no subcircuit pp_section1*}

test section-3 {inside a drawn cell a bracketed net of the extraction alone is left out, and every other net is kept} -body {
    set folder [make_points [file join [temporaryDirectory] section] {{1.71 -40} {1.89 -40} {1.8 27} {1.71 85} {1.89 85}} \
        {"xdut.xcore.xsection1.gin_i_p = 1.1" "xdut.xcore.xsection1.xgin_sp = 0.4" "xdut.xcore.xsection2.xgfwd_sp = 0.4"
         "xdut.xcore.xsection2.out_i_p = 1.2" "xdut.xcore.xbias.ng = 0.7" "xdut.xcore.xbias.net_12_785 = 0.7"
         "xdut.xcore.xbias.a[3] = 0.7" "xdut.xcore.xtestmux.sel_b = 0.2"}]
    set drawn [dict create xsection1 [nodesets::section_nets $section] \
        xsection2 [nodesets::section_nets $section2 pp_section2] xbias [nodesets::section_nets $bias pp_bias]]
    lsort [dict keys [nodesets::fit [nodesets::points_of $folder] $drawn]]
} -result {out_test vbn_test xdut.xcore.xbias.net_12_785 xdut.xcore.xbias.ng xdut.xcore.xsection1.gin_i_p xdut.xcore.xsection1.xgin_sp xdut.xcore.xsection2.out_i_p xdut.xcore.xsection2.xgfwd_sp xdut.xcore.xtestmux.sel_b}

test section-4 {the nets of pp_bias are its ports and its devices' terminals} -body {
    nodesets::section_nets $bias pp_bias
} -result {ng vbn vbp vdd vss}

test fit-3 {the trim code is read from the trim pins} -body {
    lmap point [nodesets::points_of [make_points [file join [temporaryDirectory] points]]] { dict get $point code }
} -result [lrepeat 5 0 8 15 8 8]

test fit-4 {the test modes are read from their pins} -body {
    lmap point [lrange [nodesets::points_of [make_points [file join [temporaryDirectory] points]]] 0 4] {
        list [dict get $point xcouple] [dict get $point short]
    }
} -result {{0 0} {0 0} {0 0} {1 0} {0 1}}

test write-1 {ngspice evaluates the written expressions to the known value at the run's temperature} -body {
    set folder [temporaryDirectory]
    set output [file join $folder nodesets.sp]
    exec tclsh $script [make_points [file join $folder points]] {*}$views $output [file join $folder core_nodesets.sp]
    # .ic in place of .nodeset, so that a transient with uic shows the guesses at time 0
    write_file [file join $folder initial.sp] [string map {.nodeset .ic} [read_file $output]]
    write_file [file join $folder deck.sp] [join {
        "nodesets known answer"
        ".param vdd=1.71 trim_code=5 xcouple_off_level=1 inputs_short_level=0"
        ".temp -40"
        ".include initial.sp"
        "c1 vbn_test 0 1p"
        "c2 out_test 0 1p"
        ".control"
        "reset"
        "tran 1n 2n uic"
        "let vbn_start = v(vbn_test)\[0\]"
        "let out_start = v(out_test)\[0\]"
        "echo \"vbn_start = \$&vbn_start\""
        "echo \"out_start = \$&out_start\""
        ".endc"
        ".end"
    } \n]\n
    set log [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    regexp -line {^vbn_start = (\S+)} $log -> vbn
    regexp -line {^out_start = (\S+)} $log -> out
    list [close_to $vbn [value [dict get $known vbn_test] 1.71 -40 5 1 0] 1e-3] \
        [close_to $out [value [dict get $known out_test] 1.71 -40 5 1 0] 1e-3]
} -result {ok ok}

test core-1 {the core view names nodes inside pp_filter_core and opens the I-channel CMFB lines} -body {
    list [nodesets::core_names xdut.xcore.xbias.ng] [nodesets::core_names xdut.cm_1i] \
        [nodesets::core_names xdut.cm_2q] [nodesets::core_names out_i_p]
} -result {xdut.xbias.ng {cm_1i_out cm_1i_in} cm_2q out_i_p}

test core-2 {a pp_filter node with no place in pp_filter_core fails} -body {
    catch {nodesets::core_names xdut.cm_3x} message
    set message
} -match glob -result {*no pp_filter_core name for xdut.cm_3x*}

test core-3 {the core file carries the same expressions under the core names} -body {
    set folder [temporaryDirectory]
    set filter [read_file [file join $folder nodesets.sp]]
    set core [read_file [file join $folder core_nodesets.sp]]
    list [string match "*pp_filter_core as xdut*" $core] \
        [expr {[regexp -all {\.nodeset} $filter] == [regexp -all {\.nodeset} $core]}]
} -result {1 1}

test write-2 {the written file names its generator on its first line} -body {
    set output [file join [temporaryDirectory] nodesets.sp]
    string match "* Generated by scripts/nodesets.tcl*" [lindex [split [read_file $output] \n] 0]
} -result 1

test fail-1 {a folder with no operating points fails} -body {
    set empty [file join [temporaryDirectory] empty]
    file mkdir $empty
    catch {exec tclsh $script $empty {*}$views [file join [temporaryDirectory] out.sp] [file join [temporaryDirectory] core.sp] 2>@1} message
    set message
} -match glob -result {*no op_point*.txt under*}

test fail-2 {a garbled line fails} -body {
    set folder [make_points [file join [temporaryDirectory] garbled] {{1.71 -40} {1.89 -40} {1.8 27} {1.71 85} {1.89 85}} {"out_test = 1.2.3"}]
    catch {exec tclsh $script $folder {*}$views [file join [temporaryDirectory] out.sp] [file join [temporaryDirectory] core.sp] 2>@1} message
    set message
} -match glob -result {*unreadable line*}

test fail-3 {a point with no temperature fails} -body {
    set folder [make_points [file join [temporaryDirectory] notemp]]
    set path [lindex [glob -directory $folder */op_point0.txt] 0]
    write_file $path [string map {temperature vanished} [read_file $path]]
    catch {exec tclsh $script $folder {*}$views [file join [temporaryDirectory] out.sp] [file join [temporaryDirectory] core.sp] 2>@1} message
    set message
} -match glob -result {*no temperature*}

test fail-4 {points at one temperature do not fix the temperature terms, which fails} -body {
    set folder [make_points [file join [temporaryDirectory] onetemp] {{1.71 27} {1.89 27} {1.8 27}}]
    catch {exec tclsh $script $folder {*}$views [file join [temporaryDirectory] out.sp] [file join [temporaryDirectory] core.sp] 2>@1} message
    set message
} -match glob -result {*do not fix term*}

foreach entry [glob -nocomplain -directory [temporaryDirectory] *] { file delete -force $entry }
cleanupTests
