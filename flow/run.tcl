# pp_sequencer through the stock OpenROAD flow on sky130hd, in build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
cd $root

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {openroad yosys make} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
foreach corner {ss_100C_1v60 ff_n40C_1v95} {
    if {![file exists $liberty/sky130_fd_sc_hd__$corner.lib]} {
        fail "no Liberty file for $corner in $liberty"
    }
}

# stock flow
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set ::env(NUM_CORES) 2
set started [clock seconds]
if {[catch {
    exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work PROJECT_ROOT=$root >& [file join $work flow.log]
}]} {
    fail "the flow stopped, see build/flow/flow.log"
}

# corner slack
# Both corners are timed in one session on the routed block: slow with ss_100C_1v60 and fast with
# ff_n40C_1v95, each with the one SPEF that the flow extracts and the 5 % early and late derate of
# the SDC. Setup and recovery (max) and hold and removal (min) are read at each corner, and we print
# the worst of each over both.
set results [file join $work results sky130hd pp_sequencer base]
set reports [file join $work reports sky130hd pp_sequencer base]
set logs [file join $work logs sky130hd pp_sequencer base]
set ::env(RESULTS_DIR) $results
if {[catch {
    exec openroad -no_init -exit [file join $root flow corner_slack.tcl] > [file join $work corner_slack.rpt] 2>@1
}]} {
    fail "the slack report stopped, see build/flow/corner_slack.rpt"
}

if {[catch {
    set slack [flowreport::corner_slack [flowreport::read_file [file join $work corner_slack.rpt]]]
    lassign [flowreport::worst $slack setup] setup setup_corner
    lassign [flowreport::worst $slack hold] hold hold_corner
    set violations [flowreport::violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
} message]} {
    fail $message
}

foreach corner {slow fast} {
    puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner \
        [tcl::mathfunc::min {*}[dict get $slack $corner setup]] \
        [tcl::mathfunc::min {*}[dict get $slack $corner hold]]]
}
puts "flow time: [expr {[clock seconds] - $started}] s"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = $violations"
