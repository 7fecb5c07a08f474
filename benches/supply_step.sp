* Cliset output shift for a 100 mV supply step
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/reset_guess.sp
.include $ROOT/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.control
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps after a clock edge can lie a few 1e-14 s apart
set numdgt=15
* Keep the default trtol with the event-driven flops in the deck
set xtrtol=7

* Compare a steady run with one stepped at 0.65 ms, both behind +20 mV electrodes
* The step comes 50 us after chopping starts. The supply's fast transients are over within
* tens of us, and each output is read from the low-pass input at zero load current over
* the six whole half periods from 0.75 to 1.05 ms (benches/shift.py).
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
alterparam step_time=0.65m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_steady.dat lp load rise fall supply
alterparam stepped=1
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_stepped.dat lp load rise fall supply

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
