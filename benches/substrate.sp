* Cliset substrate bounce, input pair well on its source
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/bounce.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset
.control
* Read a quiet run behind +20 mV electrodes
* Chopping starts at 0.6 ms. The shift is a difference of runs that settle alike, and five
* whole periods from 0.75 ms give each settled output (benches/shift.py).
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 1.25m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_quiet_w1 avg vdiff from=0.75m to=0.85m
meas tran out_quiet_w2 avg vdiff from=0.85m to=0.95m
meas tran out_quiet_w3 avg vdiff from=0.95m to=1.05m
meas tran out_quiet_w4 avg vdiff from=1.05m to=1.15m
meas tran out_quiet_w5 avg vdiff from=1.15m to=1.25m

* Bounce 400 mVpp at 1 MHz, its rising edges on the clk edges
* The bounce starts 50 us before the first window, because every edge costs about
* 25 time points, and the windows then settle as one exponential as in the quiet run.
alterparam bounce=0.4
alterparam bounce_start=0.7m
reset
tran 0.25u 1.25m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_early_w1 avg vdiff from=0.75m to=0.85m
meas tran out_early_w2 avg vdiff from=0.85m to=0.95m
meas tran out_early_w3 avg vdiff from=0.95m to=1.05m
meas tran out_early_w4 avg vdiff from=1.05m to=1.15m
meas tran out_early_w5 avg vdiff from=1.15m to=1.25m

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
