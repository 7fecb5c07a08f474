* Cliset substrate bounce, input pair well on its source
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/substrate_runs.sp
.end
