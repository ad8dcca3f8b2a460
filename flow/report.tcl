# Every corner is loaded alone, as sign-off loads it, because several corners
# in one session mix their clock latencies.
set corner $::env(CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
source [file join [file dirname [info script]] sync_links.tcl]

# RC spread of each corner, as resistance and capacitance factors
# These are the process specification's metal spreads (sheet resistance, line
# width and area capacitance) that the link's route model takes at its wcs and
# bcs corners (rroute and croute in signoff/trilink.limits.toml). They scale the
# nominal OpenRCX rules of the platform on every layer.
array set spread {
  slow {1.31 1.15}
  fast {0.75 0.85}
}
lassign $spread($corner) res_factor cap_factor

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb

# drc and antennas
# They run before extraction. check_drc after extract_parasitics in one
# session found 294 markers on a block that has none.
drt::check_drc -output_file $reports/final_drc_$corner.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "check_drc left no DRC markers"
}
set antennas [check_antennas -report_file $reports/final_antennas_$corner.log]
puts "violations [expr {[$markers getMarkerCount] + $antennas}]"

# parasitics of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $res_factor -cc_factor $cap_factor -gndc_factor $cap_factor
write_spef $reports/final_$corner.spef
read_spef $reports/final_$corner.spef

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

# slew, capacitance and fanout
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/final_electrical_$corner.rpt
set slews [sta::max_slew_violation_count]
set caps [sta::max_capacitance_violation_count]
set fanouts [sta::max_fanout_violation_count]
puts "# slew $slews, capacitance $caps, fanout $fanouts"
puts "electrical_violations [expr {$slews + $caps + $fanouts}]"

# synchroniser links
puts "sync_link_cells [count_sync_link_cells [ord::get_db_block]]"
