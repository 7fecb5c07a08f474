* Cliset gain on transistors
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Start every run from reset, so the low-pass starts at the common mode
* Chopping starts at 0.6 ms and the low-pass then settles as one exponential, so three
* whole periods from 0.75 ms give each settled output (benches/settled.py).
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
alterparam signal=25m
reset
tran 0.25u 1.05m 0 1u
rusage trantime
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vss)
meas tran cm_plus25_w1 avg vcm from=0.75m to=0.85m
meas tran cm_plus25_w2 avg vcm from=0.85m to=0.95m
meas tran cm_plus25_w3 avg vcm from=0.95m to=1.05m
set wr_singlescale
set wr_vecnames
wrdata function.dat vdiff vcm

* Report the input resistance behind which the gain is read
* Each transient keeps its measures in its own plot, tran1 to tran3 in run order.
let input_resistance_mohm = abs(10m / (tran1.in_plus - tran2.in_minus)) / 1e6
print input_resistance_mohm

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
