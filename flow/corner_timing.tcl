# ============================================================================
# corner_timing.tcl  routed control's slack at one Liberty corner
# ============================================================================

set results $::env(RESULTS_DIR)
set report  $::env(TIMING_REPORT)

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
read_liberty $::env(CORNER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The tree is built, so the SDC sets propagated clocks.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
check_setup -verbose
report_parasitic_annotation

set out [open $report w]
puts $out "corner $::env(CORNER)"
puts $out "== setup"
close $out
report_checks -path_delay max -group_path_count 3 -digits 4 \
    -fields {slew cap fanout} -format full_clock_expanded >> $report

set out [open $report a]
puts $out "== hold"
close $out
report_checks -path_delay min -group_path_count 3 -digits 4 \
    -fields {slew cap fanout} -format full_clock_expanded >> $report
