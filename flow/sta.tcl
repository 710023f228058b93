foreach name {STA_LIBERTY STA_RESULTS STA_REPORT TRIM_SAR_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

# one corner a session
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_cmd_units -time ns

# 5 % on every cell and net, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

proc section {name} {
  set file [open $::env(STA_REPORT) a]
  puts $file "== $name"
  close $file
}

set report $::env(STA_REPORT)
close [open $report w]
section annotation
report_parasitic_annotation -report_unannotated >> $report
section check_setup
check_setup -verbose >> $report
section slack
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
section paths
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
exit
