# chopgen routed timing at one corner

read_liberty $::env(CHOPGEN_LIB)
read_db $::env(CHOPGEN_RESULTS)/6_final.odb
read_sdc $::env(CHOPGEN_FLOW)/chopgen.sdc
set_propagated_clock [all_clocks]
read_spef $::env(CHOPGEN_RESULTS)/6_final.spef

# Report the worst paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -group_path_count 8

# List the logic cells with their unconnected supply pins
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} {
    continue
  }
  set unconnected 0
  foreach term [$inst getITerms] {
    if {[$term getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
      incr unconnected
    }
  }
  puts "cell [$inst getName] [$master getName] $unconnected"
}
