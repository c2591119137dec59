# Output noise power of the filter split by device group and by section, from ngspice's noise2 plot

namespace eval noise_breakdown {
    namespace export *

    # first match wins; patterns are globs on the device path without its onoise_total prefix
    variable rules {
        {*.xbias.*}                 bias
        {*.xcmfb_*.xm1[4-7].*}      cmfb_sinks
        {*.xcmfb_*.xr*}             cmfb_sinks
        {*.xg*.xm[56].*}            loads
        {*.xg*.xm[12].*}            pairs
        {*.xg*.xm3.*}               tails
        {*.xg*.xr*}                 degeneration
        {*.xg*.xm[pn]t[0-3].*}      switches
        {*.xshunt_*}                switches
        {*.xseries_*}               switches
        {*.xtestmux.*}              switches
        {rsrc_*}                    source
    }
    variable groups {cmfb_sinks loads pairs tails degeneration switches bias source other}
    variable sections {section1 section2 outside}

    # parts of one device's noise that ngspice lists beside its total
    variable parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs thermal}
}

proc noise_breakdown::fail {message} {
    return -code error -errorcode NOISE_BREAKDOWN "noise_breakdown: $message"
}

# ascii raw file of one point: a dict of vector name (without v()) to value
proc noise_breakdown::read_raw {path} {
    if {![file exists $path]} { fail "missing raw file $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set count -1
    set points -1
    set names {}
    set values {}
    set mode header
    foreach line $lines {
        switch -glob -- $line {
            "No. Variables:*" { set count [string trim [lindex [split $line :] 1]] }
            "No. Points:*" { set points [string trim [lindex [split $line :] 1]] }
            "Variables:*" { set mode names; continue }
            "Values:*" { set mode values; continue }
        }
        if {$mode eq "names" && [string trim $line] ne ""} {
            if {![regexp {^\s*\d+\s+(\S+)} $line -> name]} { fail "$path: unreadable variable line '$line'" }
            if {[regexp {^v\((.*)\)$} $name -> inner]} { set name $inner }
            lappend names $name
        } elseif {$mode eq "values"} {
            foreach word [regexp -all -inline {\S+} $line] { lappend values $word }
        }
    }
    if {$mode ne "values"} { fail "$path has no Values section" }
    if {$points != 1} { fail "$path holds $points points, one expected" }
    if {![string is integer -strict $count] || $count != [llength $names]} {
        fail "$path lists [llength $names] variables against a count of $count"
    }
    if {[llength $values] != $count + 1} {
        fail "$path has [llength $values] numbers for $count variables and the point index"
    }
    set table {}
    foreach name $names value [lrange $values 1 end] {
        if {![string is double -strict $value]} { fail "$path: '$value' of $name is not a number" }
        if {[dict exists $table $name]} { fail "$path lists $name twice" }
        dict set table $name $value
    }
    return $table
}

# device totals (V rms) by device path, and ngspice's own total
proc noise_breakdown::devices {table} {
    variable parts
    if {![dict exists $table onoise_total]} { fail "no onoise_total in the noise summary" }
    set devices {}
    dict for {name value} $table {
        if {$name eq "onoise_total" || ![regexp {^onoise_total[._](.+)$} $name -> device]} { continue }
        if {[regexp {^(.*)[._]([^._]+)$} $name -> base last] && $last in $parts && [dict exists $table $base]} {
            continue
        }
        if {$value < 0} { fail "negative noise for $device" }
        dict set devices $device $value
    }
    if {![dict size $devices]} { fail "the noise summary holds no device" }
    return [list $devices [dict get $table onoise_total]]
}

proc noise_breakdown::group {device} {
    variable rules
    foreach {pattern name} $rules {
        if {[string match $pattern $device]} { return $name }
    }
    return other
}

proc noise_breakdown::section {device} {
    foreach name {section1 section2} {
        if {[string match *.x$name.* $device]} { return $name }
    }
    return outside
}

# noise power by group and by section in percent of the sum over devices
proc noise_breakdown::shares {devices} {
    variable groups
    variable sections
    foreach name [concat $groups $sections] { set power($name) 0.0 }
    set total 0.0
    dict for {device value} $devices {
        set square [expr {$value * $value}]
        set total [expr {$total + $square}]
        set power([group $device]) [expr {$power([group $device]) + $square}]
        set power([section $device]) [expr {$power([section $device]) + $square}]
    }
    if {$total <= 0} { fail "the devices make no noise" }
    set result [dict create total_v [expr {sqrt($total)}]]
    foreach name [concat $groups $sections] {
        dict set result $name [expr {100.0 * $power($name) / $total}]
    }
    return $result
}

# the largest devices, as {path value} pairs
proc noise_breakdown::largest {devices count} {
    set pairs {}
    dict for {device value} $devices { lappend pairs [list $device $value] }
    return [lrange [lsort -real -decreasing -index 1 $pairs] 0 [expr {$count - 1}]]
}
