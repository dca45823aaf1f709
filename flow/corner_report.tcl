proc start_report { path } {
  set file_id [open $path w]
  close $file_id
  sta::redirect_file_append_begin $path
  report_units
  sta::redirect_file_end
}

# CORNER TIMING
# The stock report merges the corners, so the worst setup and hold path of each
# Liberty corner is written again here, on the extracted parasitics.
set timing_report $::env(REPORTS_DIR)/6_corner_timing.rpt
start_report $timing_report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner >> $timing_report
}

# GRAY BUS
# Every path from fb to clk is listed at each corner, not only the worst, so that a bit of
# the bus that lost its bound shows as a path timed against the clocks.
set bus_report $::env(REPORTS_DIR)/6_gray_bus_timing.rpt
start_report $bus_report

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -from [get_clocks fb] -to [get_clocks clk] -corner $corner \
    -group_path_count 100 -endpoint_path_count 1 >> $bus_report
}

# CONSTRAINTS IN FORCE
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corner_timing.sdc
