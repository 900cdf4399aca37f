# Timing of the routed pll_ctrl at one corner, one corner's Liberty loaded alone (no mixing of the
# slow and fast libraries in one session): the flow's final database and its OpenRCX extraction,
# the design's SDC, clocks propagated through the built tree. Run by flow/run.sh once for slow
# and once for fast, with the flow's environment (RESULTS_DIR, REPORTS_DIR, SDC_FILE,
# SLOW_LIB_FILES, FAST_LIB_FILES) and TIMING_CORNER. Writes REPORTS_DIR/7_timing_<corner>.rpt, whose lines
# `worst slack max X` and `worst slack min X` (ps) benches/flow.sh reads.
set corner $::env(TIMING_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set rpt $::env(REPORTS_DIR)/7_timing_$corner.rpt
set f [open $rpt w]
puts $f "corner $corner"
close $f
report_worst_slack -max -digits 2 >> $rpt
report_worst_slack -min -digits 2 >> $rpt
report_tns -digits 2 >> $rpt
check_setup -verbose >> $rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded >> $rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
