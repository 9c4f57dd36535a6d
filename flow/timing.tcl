# Worst slack at each corner and antenna violations of the routed sequencer, run in the flow's
# environment; the report is written last, so a failed run leaves none

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set lines {}
foreach corner $::env(CORNERS) {
  lappend lines "setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  lappend lines "hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}
lappend lines "antenna_nets [check_antennas]"

set report [open $::env(REPORTS_DIR)/corner_timing.txt w]
puts $report [join $lines "\n"]
close $report
