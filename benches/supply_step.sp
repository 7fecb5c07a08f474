* Cliset output shift for a 100 mV supply step
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Compare a steady run with one stepped at 0.65 ms, both behind +20 mV electrodes
* The step comes 50 us after chopping starts. The supply's fast transients are over within
* tens of us, so from 0.75 ms the low-pass settles as one exponential in both runs, and three
* whole periods give each settled output (benches/shift.py).
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
alterparam step_time=0.65m
reset
tran 0.25u 1.05m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_steady_w1 avg vdiff from=0.75m to=0.85m
meas tran out_steady_w2 avg vdiff from=0.85m to=0.95m
meas tran out_steady_w3 avg vdiff from=0.95m to=1.05m
alterparam stepped=1
reset
tran 0.25u 1.05m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_stepped_w1 avg vdiff from=0.75m to=0.85m
meas tran out_stepped_w2 avg vdiff from=0.85m to=0.95m
meas tran out_stepped_w3 avg vdiff from=0.95m to=1.05m

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
