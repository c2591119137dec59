# Placement and wiring figures of a drawn section, read from signoff's extraction of it
#
#   tclsh section_layout.tcl CELL NODE            in a command bench ($SIGNOFF_DIR, $SIGNOFF_NETLIST)
#   tclsh section_layout.tcl CELL NODE EXT FLATGDS GDS NETLIST
#
# NODE is the prefix of the section's node nets (n1 or out). Signoff's flat.ext names every labelled
# net labelNx; the Nth label of its flat.gds lies where a label of the project's GDS lies, which
# gives the net its name back. Every MIM unit has its position in flat.ext. The array centre is the
# middle of all MIM units, dummies included, so the corner of a unit that Magic reports cancels.

proc fail {message} {
    puts stderr "section_layout: $message"
    exit 1
}

proc read_binary {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# labels of one structure of a GDS file: a list of {string layer texttype x y}
proc gds_labels {path structure} {
    set data [read_binary $path]
    set size [string length $data]
    set offset 0
    set current ""
    set found 0
    set labels {}
    set in_text 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucuc length type datatype
        if {$length < 4 || $offset + $length > $size} { fail "$path: broken record at byte $offset" }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            6 {
                set current [string trimright $body "\0"]
                if {$current eq $structure} { set found 1 }
            }
            7 { set current "" }
            12 {
                set in_text 1
                set label [dict create layer "" texttype 0 x "" y "" string ""]
            }
            13 { if {$in_text} { binary scan $body S layer; dict set label layer $layer } }
            22 { if {$in_text} { binary scan $body S texttype; dict set label texttype $texttype } }
            16 {
                if {$in_text} {
                    binary scan $body II x y
                    dict set label x $x
                    dict set label y $y
                }
            }
            25 { if {$in_text} { dict set label string [string trimright $body "\0"] } }
            17 {
                if {$in_text && $current eq $structure} {
                    if {[dict get $label x] eq "" || [dict get $label string] eq ""} {
                        fail "$path: a label of $structure has no position or string"
                    }
                    lappend labels [list [dict get $label string] [dict get $label layer] \
                        [dict get $label texttype] [dict get $label x] [dict get $label y]]
                }
                set in_text 0
            }
            4 { break }
        }
        incr offset $length
    }
    if {!$found} { fail "$path has no structure $structure" }
    if {![llength $labels]} { fail "$path: structure $structure has no labels" }
    return $labels
}

# labelNx of the flat GDS against the project's names at the same place and layer
proc label_names {flat_gds gds cell} {
    set names {}
    foreach label [gds_labels $gds $cell] {
        lassign $label name layer texttype x y
        dict set names "$layer/$texttype/$x/$y" $name
    }
    set map {}
    foreach label [gds_labels $flat_gds flat] {
        lassign $label flat_name layer texttype x y
        if {![dict exists $names "$layer/$texttype/$x/$y"]} {
            fail "label $flat_name of the extraction at ($x, $y) has no label of $gds there"
        }
        set name [dict get $names "$layer/$texttype/$x/$y"]
        if {[dict exists $map $flat_name] && [dict get $map $flat_name] ne $name} {
            fail "label $flat_name stands for both [dict get $map $flat_name] and $name"
        }
        dict set map $flat_name $name
    }
    return $map
}

# MIM units of flat.ext: a list of {x_um y_um top bottom}
proc mim_units {ext map} {
    set unit_um ""
    set units {}
    foreach line [split [read_text $ext] \n] {
        if {[regexp {^scale\s+(\d+)\s+\d+\s+(\d+)} $line -> rscale lscale]} {
            set unit_um [expr {double($lscale) / $rscale / 1e5}]
        }
        if {![string match "device * sky130_fd_pr__cap_mim_m3_1 *" $line]} { continue }
        if {![regexp {^device\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+.*?"[^"]*"\s+"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"} \
                $line -> x y top bottom]} {
            fail "unparsed MIM line in $ext: $line"
        }
        if {$unit_um eq ""} { fail "$ext has no scale line before its devices" }
        foreach terminal {top bottom} {
            set net [set $terminal]
            if {[dict exists $map $net]} { set $terminal [dict get $map $net] }
        }
        lappend units [list [expr {$x * $unit_um}] [expr {$y * $unit_um}] $top $bottom]
    }
    if {![llength $units]} { fail "$ext has no MIM units" }
    return $units
}

# the eight groups of a section and where each group's centroid lies from the array centre
proc centroids {units node} {
    set groups {}
    foreach channel {i q} {
        set p ${node}_${channel}_p
        set n ${node}_${channel}_n
        dict set groups "$p vss" ${channel}gp
        dict set groups "$n vss" ${channel}gn
        dict set groups "$p $n" ${channel}a
        dict set groups "$n $p" ${channel}b
    }

    set xs {}
    set ys {}
    foreach unit $units {
        lassign $unit x y
        lappend xs $x
        lappend ys $y
    }
    set x_centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y_centre [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

    set sums {}
    foreach unit $units {
        lassign $unit x y top bottom
        if {$top eq "vss" && $bottom eq "vss"} { continue }
        if {![dict exists $groups "$top $bottom"]} {
            fail "a MIM unit at ($x, $y) joins $top and $bottom, which no group of the section does"
        }
        set group [dict get $groups "$top $bottom"]
        if {![dict exists $sums $group]} { dict set sums $group {0 0.0 0.0} }
        lassign [dict get $sums $group] count x_sum y_sum
        dict set sums $group [list [incr count] [expr {$x_sum + $x}] [expr {$y_sum + $y}]]
    }

    set result {}
    foreach group [lsort [dict values $groups]] {
        if {![dict exists $sums $group]} { fail "the array has no unit of group $group" }
        lassign [dict get $sums $group] count x_sum y_sum
        set dx [expr {$x_sum / $count - $x_centre}]
        set dy [expr {$y_sum / $count - $y_centre}]
        dict set result $group [list $count $dx $dy [expr {hypot($dx, $dy)}]]
    }
    return $result
}

# wiring capacitance of each node net: every extracted capacitor that touches it
proc node_wiring {netlist node} {
    set totals {}
    foreach channel {i q} {
        foreach side {p n} { dict set totals ${node}_${channel}_${side} 0.0 }
    }
    set count 0
    foreach line [split [read_text $netlist] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            if {[regexp -nocase {^c} $line]} { fail "unparsed capacitor line: $line" }
            continue
        }
        set farad [spice_value $value]
        if {$farad eq ""} { fail "unparsed capacitor value: $line" }
        incr count
        foreach net [list $a $b] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farad * 1e15}]
            }
        }
    }
    if {!$count} { fail "$netlist has no extracted capacitors" }
    return $totals
}

# a SPICE number with its scale suffix, in farad
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} { set scale [dict get $scales [string tolower $suffix]] }
    return [expr {$number * $scale}]
}

proc percent_apart {a b} {
    return [expr {200.0 * abs($a - $b) / ($a + $b)}]
}

# paths
if {[llength $argv] == 2} {
    lassign $argv cell node
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { fail "$name is not set; give the four paths" }
    }
    set cells [file normalize [file join $env(SIGNOFF_DIR) .. .. .. cells $cell]]
    set ext [file join $cells flat.ext]
    set flat_gds [file join $cells flat.gds]
    set gds [file join build layout $cell.gds]
    set netlist $env(SIGNOFF_NETLIST)
} elseif {[llength $argv] == 6} {
    lassign $argv cell node ext flat_gds gds netlist
} else {
    fail "usage: section_layout.tcl CELL NODE ?EXT FLATGDS GDS NETLIST?"
}

set map [label_names $flat_gds $gds $cell]
set groups [centroids [mim_units $ext $map] $node]
set wiring [node_wiring $netlist $node]

set worst 0.0
dict for {group figures} $groups {
    lassign $figures count dx dy offset
    puts [format "units_%s = %d" $group $count]
    puts [format "centroid_%s_um = %.4f" $group $offset]
    set worst [expr {max($worst, $offset)}]
}
puts [format "centroid_max_um = %.4f" $worst]

set most 0.0
dict for {net farad} $wiring {
    puts [format "wiring_%s_ff = %.2f" $net $farad]
    set most [expr {max($most, $farad)}]
}
puts [format "wiring_max_ff = %.2f" $most]

# p against n in each channel, I against Q on each side; the worse of the two
set pn 0.0
foreach channel {i q} {
    set pn [expr {max($pn, [percent_apart [dict get $wiring ${node}_${channel}_p] [dict get $wiring ${node}_${channel}_n]])}]
}
set iq 0.0
foreach side {p n} {
    set iq [expr {max($iq, [percent_apart [dict get $wiring ${node}_i_$side] [dict get $wiring ${node}_q_$side]])}]
}
puts [format "wiring_pn_pct = %.3f" $pn]
puts [format "wiring_iq_pct = %.3f" $iq]
