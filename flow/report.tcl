# Every corner is loaded alone, as sign-off loads it, because several corners
# in one session mix their clock latencies.
set corner $::env(CORNER)
set results $::env(RESULTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

if {![check_setup -verbose]} {
  error "check_setup finds unconstrained or unclocked ports at $corner"
}

# slack
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} {
    error "$name: no constrained path at the $corner corner"
  }
  puts [format "%s %.4f" $name [sta::time_sta_ui $slack]]
}

# drc and antennas
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc_$corner.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "check_drc left no DRC markers"
}
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas_$corner.log]
puts "violations [expr {[$markers getMarkerCount] + $antennas}]"
