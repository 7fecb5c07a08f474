* Cliset substrate bounce on the schematic, input pair well on its source
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/edges_gates.sp
.include $ROOT/benches/well_tie_top.sp

* Add the wells that the schematic leaves to the layout.
* The pair's well junction is taken at 0.85 V and the other wells at 1.2 V (design notes, n-well junction estimates).
.subckt core_study vgp vgn oap oan vcmref ibias vdd vss
xota vgp vgn oap oan pairsrc pairsrc vcmp vcmn vbp ibias vdd vss ota
xcmfb oap oan vcmref vcmp vcmn vbp ibias vdd vss cmfb
cwellvdd vdd vss 330.6f
cwellpair pairsrc vss 44f
.ends core_study

.include $ROOT/benches/substrate_runs.sp
.end
