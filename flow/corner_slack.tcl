# Worst setup and hold slack of the routed pp_sequencer at each corner, read by flow/run.tcl

set results $::env(RESULTS_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# setup and recovery are max checks, hold and removal min checks
foreach corner {slow fast} {
    puts "corner $corner"
    puts "setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3
    puts "hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}
