# Slack of a routed design at the slow and fast corners
set design $::env(STA_DESIGN)
set results $::env(RESULTS_DIR)
set reports $::env(STA_REPORTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
set top [[ord::get_db_block] getName]
if {$top ne $design} {
    error "$results/6_final.odb holds $top, not $design"
}
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# The reset is asynchronous, so its recovery and removal are timed with setup and hold.
set sta_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3 > $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3 > $reports/hold_$corner.rpt
}

check_antennas -report_file $reports/antenna.rpt
