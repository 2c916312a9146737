# Figures of the routed slitau_ctrl at one corner, with its own extraction

proc fail {message} {
  puts stderr "figures.tcl: $message"
  exit 1
}

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) >= 1e20} {
    fail "$name has no finite value ($value)"
  }
  puts $::figures [format "%s = %s" $name $value]
}

set corner $::env(FIGURES_CORNER)
set results $::env(FIGURES_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules

# Slow is timed with maximum RC and fast with minimum RC, each 11 % off the rules' nominal,
# as in sign-off's timing.
switch $corner {
  slow { set lib sg13g2_stdcell_slow_1p08V_125C.lib; set rc_factor 1.11 }
  fast { set lib sg13g2_stdcell_fast_1p32V_m40C.lib; set rc_factor 0.89 }
  default { fail "unknown corner $corner" }
}

foreach file [list $results/6_final.odb $lib_dir/$lib $rules $::env(SLITAU_FLOW_SDC)] {
  if {![file isfile $file]} { fail "$file is missing" }
}

read_db $results/6_final.odb
read_liberty $lib_dir/$lib
set block [ord::get_db_block]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
set spef [file dirname $::env(FIGURES_OUT)]/slitau_ctrl_$corner.spef
write_spef $spef
read_spef $spef

# Constraints as the flow had them after the tree
# OpenSTA times a load set after the SPEF wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(SLITAU_FLOW_SDC)
read_spef $spef

if {[llength [all_clocks]] != 1} { fail "the SDC defines [llength [all_clocks]] clocks, not one" }
# Unclocked registers, inputs without delay or loops would leave paths out of the slack.
# check_setup returns 1 when it finds nothing.
if {![check_setup -verbose]} { fail "check_setup found unconstrained logic, see the log" }

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set figures [open $::env(FIGURES_OUT) w]
if {$corner eq "slow"} {
  set category [[[ord::get_db] getChip] findMarkerCategory DRC]
  if {$category eq "NULL"} { fail "6_final.odb holds no DRC markers of the detailed router" }
  figure route_violations [$category getMarkerCount]

  # Cells other than fillers, taps and end caps
  set cells 0
  set area 0.0
  set dbu [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  if {$cells == 0} { fail "6_final.odb holds no standard cells" }
  set cell_figures [list logic_area_um2 [format %.1f $area] cell_count $cells]
}
figure setup_slack_${corner}_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]
figure hold_slack_${corner}_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]
if {$corner eq "slow"} {
  foreach {name value} $cell_figures { figure $name $value }
}
close $figures
