* Cliset substrate bounce runs for the well tie study
.include $ROOT/benches/bounce.sp

.control
* Keep the default trtol with XSPICE devices in the deck
* ngspice lowers trtol from 7 to 1 when a deck holds XSPICE devices, which
* tripled the time points of the logic with event-driven flops (design notes, event-driven flops).
set xtrtol=7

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

* Move the bounce edges 250 ns after the clk edges
alterparam bounce_delay=250n
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_late.dat lp load rise fall supply

* Report the run time for the bench cost table
rusage totalcputime
.endc
