* Cliset residual input offset under mismatch
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/reset_guess.sp
.include $ROOT/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.control
* Keep the default trtol with the event-driven flops in the deck
set xtrtol=7

* Read the output behind electrodes with no offset
* Three whole periods from 0.75 ms give the settled output (benches/offset_figures.py),
* and the electrode drop over the same periods carries it on to its settled value.
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
meas tran vout_w1 avg vdiff from=0.75m to=0.85m
meas tran vout_w2 avg vdiff from=0.85m to=0.95m
meas tran vout_w3 avg vdiff from=0.95m to=1.05m
let electrode = (v(sourcep)-v(inp)) - (v(sourcen)-v(inn))
meas tran electrode_start avg electrode from=0.75m to=0.85m
meas tran electrode_end avg electrode from=0.95m to=1.05m

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
