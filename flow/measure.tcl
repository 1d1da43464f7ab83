# one Liberty corner at a time, on the routed database
set results $::env(MEASURE_RESULTS)

read_liberty $::env(MEASURE_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(MEASURE_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 4

# logic cells, without taps and fillers
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE" } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
puts [format "logic cells %d area %.3f um2" $cells [expr { $area / $dbu / $dbu }]]

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
