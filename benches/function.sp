* Cliset gain, event-driven flops
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/reset_guess.sp
.include $ROOT/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.include $ROOT/benches/function_runs.sp
.end
