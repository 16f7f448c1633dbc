# CORNERS
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# DESIGN, PARASITICS AND CONSTRAINTS
# The platform has one set of extraction rules, so both corners read the same SPEF. It is read before the SDC,
# which picks its reference register from the extracted tree, and again after it, because a load set after the
# parasitics is timed wrongly until then.
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set ::clock_tree_built 1
read_sdc $::env(YUCAN_CTRL_SDC)

# The derates are set here as well as in the SDC, so that the printed slacks carry them whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# SLACKS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 \
    > $::env(REPORTS_DIR)/timing_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 \
    >> $::env(REPORTS_DIR)/timing_$corner.rpt
  foreach {kind side} {setup max hold min} {
    puts "corner_slack $corner $kind [format %.4f [worst_slack -corner $corner -$side]]"
  }
}

# AS THE FLOW'S FINISH REPORT
# The stock finish step reads the SPEF once without -corner, and the fast corner is then timed on other wire loads
# than the SPEF's (about 2 ps of hold on this block). The SPEF is read that way last, so that the bench can hold
# these figures against the flow's own metrics and show that both sessions time the same database.
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach {kind side} {setup max hold min} {
  puts "flow_slack $kind [format %.5f [worst_slack -$side]]"
}
