* Cliset substrate bounce, input pair well on its source
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/reset_guess.sp
.include $ROOT/benches/edges_flops.sp
.include $ROOT/benches/bounce.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset
.control
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps after a clock edge can lie a few 1e-14 s apart
set numdgt=15
* Read a quiet run behind +20 mV electrodes
* Chopping starts at 0.6 ms. Each output is read from the low-pass input at zero load
* current over the six whole half periods from 0.75 to 1.05 ms (benches/shift.py).
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_quiet.dat lp load rise fall supply

* Bounce 400 mVpp at 1 MHz, its rising edges on the clk edges
* The bounce starts 50 us before the read window, because every edge costs about
* 25 time points.
alterparam bounce=0.4
alterparam bounce_start=0.7m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_early.dat lp load rise fall supply

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
