* Cliset substrate bounce, input pair well on vdd
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/substrate_runs.sp

* core with the other well tie
.subckt core vgp vgn oap oan vcmref ibias vdd vss
xota vgp vgn oap oan pairsrc vdd vcmp vcmn vbp ibias vdd vss ota
xcmfb oap oan vcmref vcmp vcmn vbp ibias vdd vss cmfb
.ends core
.end
