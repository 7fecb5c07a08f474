* Cliset start-up from a supply ramp
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

* time points through the supply ramp
* The logic switches at unknown times while vdd rises, so the step is held
* under 1 ns for the first 12 us, as the fixture does at the clock edges.
vrampmark rampmark 0 pulse(0 1m 0 1n 1n 1n 4n 3000)
rrampmark rampmark 0 1k

.control
* Keep the default trtol with the event-driven flops in the deck
set xtrtol=7

* Ramp the supply from zero with no operating point, +20 mV from the tester
* The run ends at 3 ms, and where the output is still outside 1% there, its last
* periods carry it on as one exponential (benches/settle.py).
alterparam ramp=1
alterparam signal=20m
reset
tran 0.25u 3m 0 1u uic
rusage trantime
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdiff

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
