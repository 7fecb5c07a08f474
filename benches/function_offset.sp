* Cliset gain across the electrode offset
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

* Read each level in its own run from reset
* Chopping starts at 0.6 ms, and each level is read from the low-pass input at zero
* load current over the whole half periods from 0.65 to 1.05 ms (benches/settled.py).
* A run that turns from one sign to the other carries the load line twice as far, and
* read 0.39% off a long run at -25 mV at ss_cold (design notes, load-line reading).
alterparam signal=15m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_p15.dat lp load rise fall supply

alterparam signal=-15m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_m15.dat lp load rise fall supply

alterparam signal=25m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_p25.dat lp load rise fall supply

alterparam signal=-25m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_m25.dat lp load rise fall supply

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
