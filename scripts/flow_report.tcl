# Slack and routing violations read from the reports of the sequencer's flow

namespace eval flowreport {}

proc flowreport::read_file {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Report of flow/corner_slack.tcl: a "corner NAME" line, then "setup" and "hold", each with
# OpenSTA's slack table of one row a path group. Lines before the first corner are the tool's banner.
proc flowreport::corner_slack {text} {
    set slack [dict create]
    set corner ""
    set check ""
    set number {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+)$} $line -> name]} {
            set corner $name
            set check ""
            continue
        }
        if {$corner eq ""} {
            continue
        }
        if {$line in {setup hold}} {
            set check $line
            continue
        }
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {$check ne "" && [regexp {^(\S+)\s+(\S+)$} $line -> group value] && [regexp $number $value]} {
            set values {}
            if {[dict exists $slack $corner $check]} {
                set values [dict get $slack $corner $check]
            }
            dict set slack $corner $check [linsert $values end [expr {double($value)}]]
            continue
        }
        error "unreadable line in the slack report: '$line'"
    }
    foreach corner {slow fast} {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                error "no $check slack at the $corner corner in the slack report"
            }
        }
    }
    return $slack
}

# Worst slack of one check over every corner and path group, with the corner that sets it
proc flowreport::worst {slack check} {
    set worst ""
    dict for {corner checks} $slack {
        if {![dict exists $checks $check]} {
            error "no $check slack at the $corner corner"
        }
        foreach value [dict get $checks $check] {
            if {$worst eq "" || $value < $worst} {
                set worst $value
                set where $corner
            }
        }
    }
    if {$worst eq ""} {
        error "no $check slack in the report"
    }
    return [list $worst $where]
}

# The detailed router's last count in its log, and the markers of its DRC report, which must agree
proc flowreport::violations {route_log drc_report} {
    set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} [read_file $route_log]]
    if {$counts eq ""} {
        error "no violation count in $route_log"
    }
    if {![string match "*Complete detail routing*" [read_file $route_log]]} {
        error "detailed routing did not complete in $route_log"
    }
    set logged [lindex $counts end]
    set marked [regexp -all -line {^\s*violation type:} [read_file $drc_report]]
    if {$marked != $logged} {
        error "the route log counts $logged violations and $drc_report lists $marked"
    }
    return $logged
}
