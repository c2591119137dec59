#!/usr/bin/env tclsh
# Writes benches/lib/filter_nodesets.sp and core_nodesets.sp from operating points of the filter fixture.
#
# benches/op/nodesets.sp prints every node of the fixture at trim codes 0, 8 and 15 and in both test
# modes, at typical process over the supply and temperature corners of benches/op/nodesets.toml. Each
# node is fitted by least squares as a + b (vdd - 1.8) + c t + d t^2 + e k + f k^2 + g x + h s, with t
# the temperature less 27 C, k the trim code less 7.5, x and s the levels of xcouple_off and
# inputs_short, and written as a .nodeset expression of the deck's parameters, so that Newton starts
# near the solution at every corner, code and mode without gmin or source stepping.
#
#   tclsh scripts/nodesets.tcl RUN_FOLDER SECTION1_SCHEMATIC FILTER_OUTPUT CORE_OUTPUT

namespace eval nodesets {
    # nodes that a source holds, or a resistor's own inner node, need no guess
    variable held {vdd trim0 trim1 trim2 trim3 src_i_p src_i_n src_q_p src_q_n atest_sel0 atest_sel1
        inputs_short xcouple_off}
}

proc nodesets::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one operating point as a dict: vdd, temperature, code, xcouple, short and nodes (name to volts)
proc nodesets::read_point {path} {
    set nodes [dict create]
    set temperature ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^temperature = (\S+)$} $line -> temperature]} { continue }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable line '$line'"
        }
        if {[string first # $name] >= 0} { continue }
        dict set nodes $name $value
    }
    if {![string is double -strict $temperature]} { error "$path: no temperature" }
    foreach name {vdd trim0 trim1 trim2 trim3 xcouple_off inputs_short} {
        if {![dict exists $nodes $name]} { error "$path: no node $name" }
    }
    set vdd [dict get $nodes vdd]
    if {$vdd < 1.0} { error "$path: vdd is $vdd V" }
    set code 0
    foreach bit {0 1 2 3} {
        if {[dict get $nodes trim$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
    }
    set xcouple [expr {[dict get $nodes xcouple_off] > $vdd / 2}]
    set short [expr {[dict get $nodes inputs_short] > $vdd / 2}]
    return [dict create vdd $vdd temperature $temperature code $code xcouple $xcouple short $short \
        nodes $nodes]
}

proc nodesets::points_of {folder} {
    set paths [lsort [glob -nocomplain -directory $folder -- */op_point*.txt]]
    if {[llength $paths] == 0} { error "no op_point*.txt under $folder" }
    return [lmap path $paths { read_point $path }]
}

# net names of a drawn cell in a SPICE view of it
proc nodesets::section_nets {path {cell pp_section1}} {
    set text [string map [list "\n+" " "] [read_text $path]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path holds no subcircuit $cell"
    }
    set nets [string tolower $ports]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\.ends} $line]} { break }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} { continue }

        # an instance's nets stand before its subcircuit name, a device's in its first places
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend terminals $word
        }
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            x { set terminals [lrange $terminals 0 end-1] }
            m { set terminals [lrange $terminals 0 3] }
            default { set terminals [lrange $terminals 0 1] }
        }
        lappend nets {*}[string tolower $terminals]
    }
    return [lsort -unique $nets]
}

proc nodesets::basis {point} {
    set t [expr {[dict get $point temperature] - 27.0}]
    set k [expr {[dict get $point code] - 7.5}]
    return [list 1.0 [expr {[dict get $point vdd] - 1.8}] $t [expr {$t * $t}] $k [expr {$k * $k}] \
        [dict get $point xcouple] [dict get $point short]]
}

# least squares by the normal equations, Gauss-Jordan with partial pivoting
proc nodesets::solve {rows values} {
    set size [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend line $sum
        lappend matrix $line
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i $col} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} { set pivot $i }
        }
        set scale [lindex $matrix $pivot $col]
        if {abs($scale) < 1e-9 * max(1.0, abs([lindex $matrix 0 0]))} {
            error "the operating points do not fix term $col of the fit"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        lset matrix $col [lmap x [lindex $matrix $col] { expr {$x / $scale} }]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $col} { continue }
            set factor [lindex $matrix $i $col]
            lset matrix $i [lmap x [lindex $matrix $i] y [lindex $matrix $col] { expr {$x - $factor * $y} }]
        }
    }
    return [lmap line $matrix { lindex $line end }]
}

# node name to coefficients {a b c d e f g h}, for every node present in all points. The decks run the
# drawn cells extracted in sign-off and as their schematics in design runs, so a nodeset may name a node
# that the run lacks. ngspice warns and goes on for most such names, but a missing name with brackets
# (a bus bit such as a[0]) stops the run with ".nodeset syntax error". Inside a drawn cell (drawn:
# instance under xdut.xcore to the nets of its schematic view) a bracketed net is therefore kept only
# where the schematic view names it too.
proc nodesets::fit {points {drawn {}}} {
    variable held
    set rows [lmap point $points { basis $point }]
    set names [dict keys [dict get [lindex $points 0] nodes]]
    set result [dict create]
    foreach name [lsort $names] {
        if {$name in $held || [regexp {\.x[0-9]+\.rb$} $name] || [string match xres_m_fix.* $name]} { continue }
        if {[regexp {^xdut\.xcore\.([^.]+)\.(.+)$} $name -> instance net] && [dict exists $drawn $instance]
                && [regexp {[][]} $net] && $net ni [dict get $drawn $instance]} {
            continue
        }
        set values {}
        foreach point $points {
            if {![dict exists $point nodes $name]} { error "node $name is missing from a point" }
            lappend values [dict get $point nodes $name]
        }
        dict set result $name [solve $rows $values]
    }
    return $result
}

proc nodesets::expression {coefficients} {
    lassign $coefficients a b c d e f g h
    return [format [join {
        %.4f %+.4f*(vdd-1.8) %+.3e*(nodeset_temp-27) %+.3e*(nodeset_temp-27)**2
        %+.3e*(trim_code-7.5) %+.3e*(trim_code-7.5)**2 %+.4f*xcouple_off_level %+.4f*inputs_short_level
    } ""] $a $b $c $d $e $f $g $h]
}

proc nodesets::worst_residual {points fit} {
    set worst 0.0
    foreach point $points {
        set row [basis $point]
        dict for {name coefficients} $fit {
            set guess 0.0
            foreach x $row k $coefficients { set guess [expr {$guess + $x * $k}] }
            set worst [expr {max($worst, abs($guess - [dict get $point nodes $name]))}]
        }
    }
    return $worst
}

# the same nodes with pp_filter_core as xdut, whose CMFB lines the loop benches break open: the _out
# side of a broken line and the probe side _in both start at the closed line's value
proc nodesets::core_names {name} {
    if {[regexp {^xdut\.xcore\.(.+)$} $name -> inner]} { return [list xdut.$inner] }
    if {[regexp {^xdut\.(cm_[12]i)$} $name -> line]} { return [list ${line}_out ${line}_in] }
    if {[regexp {^xdut\.(cm_[12]q)$} $name -> line]} { return [list $line] }
    if {[string match xdut.* $name]} { error "no pp_filter_core name for $name" }
    return [list $name]
}

proc nodesets::write {path fit points {view filter}} {
    set residual [worst_residual $points $fit]
    set lines [list \
        "* Generated by scripts/nodesets.tcl (make nodesets) from [llength $points] operating points; do not edit." \
        "* Nodesets of [dict get {filter pp_filter core pp_filter_core} $view] as xdut, fitted on vdd, temperature, trim code and test mode; worst fit error [format %.1f [expr {$residual * 1e3}]] mV." \
        ".param nodeset_temp=27" \
        "" \
        "* The control language alone can read the temperature. Its new value takes effect at the next reset." \
        "* The transient fallback is deselected, so an operating point that gmin and source stepping miss" \
        "* fails the run rather than leaving a loop in a state that the circuit never reaches." \
        ".control" \
        "alterparam nodeset_temp=\$temp" \
        "optran 1 1 1 0 10u 0" \
        ".endc" \
        ""]
    dict for {name coefficients} $fit {
        set names [list $name]
        if {$view eq "core"} { set names [core_names $name] }
        foreach node $names {
            lappend lines ".nodeset v($node)=\{[expression $coefficients]\}"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [dict size $fit]
}

proc nodesets::main {argv} {
    if {[llength $argv] != 6} {
        error "usage: tclsh scripts/nodesets.tcl RUN_FOLDER SECTION1 SECTION2 BIAS FILTER_OUTPUT CORE_OUTPUT"
    }
    lassign $argv folder section1 section2 bias output core_output
    set points [points_of $folder]
    set drawn [dict create xsection1 [section_nets $section1 pp_section1] \
        xsection2 [section_nets $section2 pp_section2] xbias [section_nets $bias pp_bias]]
    set fit [fit $points $drawn]
    set count [write $output $fit $points]
    write $core_output $fit $points core
    puts "nodesets: $count nodes from [llength $points] operating points into $output and $core_output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nodesets::main $argv} message]} {
        puts stderr "nodesets: $message"
        exit 1
    }
}
