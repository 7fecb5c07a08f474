* Cliset function runs

.control
* Keep the default trtol with XSPICE devices in the deck
* ngspice lowers trtol from 7 to 1 when a deck holds XSPICE devices, which
* tripled the time points of the logic with event-driven flops (design notes, event-driven flops).
set xtrtol=7

set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps after a clock edge can lie a few 1e-14 s apart
set numdgt=15

* Start every run from reset, so the low-pass starts at the common mode
* Chopping starts at 0.6 ms. The gain is read from the low-pass input at zero load
* current (benches/function_figures.py), and the common mode from three whole
* periods from 0.75 ms (benches/settled.py).
alterparam signal=5m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vss)
let iin = i(vsignalp)
meas tran out_plus_w1 avg vdiff from=0.75m to=0.85m
meas tran out_plus_w2 avg vdiff from=0.85m to=0.95m
meas tran out_plus_w3 avg vdiff from=0.95m to=1.05m
meas tran cm_plus_w1 avg vcm from=0.75m to=0.85m
meas tran cm_plus_w2 avg vcm from=0.85m to=0.95m
meas tran cm_plus_w3 avg vcm from=0.95m to=1.05m
meas tran in_plus avg iin from=0.75m to=1.05m
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_plus.dat lp load rise fall supply
alterparam signal=-5m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vss)
let iin = i(vsignalp)
meas tran out_minus_w1 avg vdiff from=0.75m to=0.85m
meas tran out_minus_w2 avg vdiff from=0.85m to=0.95m
meas tran out_minus_w3 avg vdiff from=0.95m to=1.05m
meas tran cm_minus_w1 avg vcm from=0.75m to=0.85m
meas tran cm_minus_w2 avg vcm from=0.85m to=0.95m
meas tran cm_minus_w3 avg vcm from=0.95m to=1.05m
meas tran in_minus avg iin from=0.75m to=1.05m
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-vdiff
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata lowpass_minus.dat lp load rise fall supply
alterparam signal=25m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vss)
meas tran cm_plus25_w1 avg vcm from=0.75m to=0.85m
meas tran cm_plus25_w2 avg vcm from=0.85m to=0.95m
meas tran cm_plus25_w3 avg vcm from=0.95m to=1.05m
wrdata function.dat vdiff vcm

* Time the reset part alone, for the cost of a chopping millisecond
* A run stopped at 0.6 ms and resumed stopped 11 ns into the next clk edge but
* one at ss_cold and ff_hot, so the reset part is run on its own instead.
alterparam signal=5m
reset
tran 0.25u 0.6m 0 1u
rusage trantime

* Report the input resistance behind which the gain is read
* Each transient keeps its measures in its own plot, tran1 to tran3 in run order.
let input_resistance_mohm = abs(10m / (tran1.in_plus - tran2.in_minus)) / 1e6
print input_resistance_mohm

* Report the run time for the bench cost table
rusage totalcputime
.endc
