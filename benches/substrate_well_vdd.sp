* Cliset substrate bounce on the schematic, input pair well on vdd
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/edges_gates.sp
.include $ROOT/benches/well_tie_top.sp

* Add the wells that the schematic leaves to the layout.
* The pair's well joins the other wells on vdd, where its junction gives 40 fF against 44 fF at 0.85 V.
.subckt core_study vgp vgn oap oan vcmref ibias vdd vss
xota vgp vgn oap oan pairsrc vdd vcmp vcmn vbp ibias vdd vss ota
xcmfb oap oan vcmref vcmp vcmn vbp ibias vdd vss cmfb
cwellvdd vdd vss 370.6f
.ends core_study

.include $ROOT/benches/substrate_runs.sp
.end
