* Cliset gain on transistors
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Start every run from reset, so the low-pass starts at the common mode
* Chopping starts at 0.6 ms and the low-pass has settled by 2.1 ms, so five periods from 2.1 ms are read.
* Three periods from 0.75 ms also give the settled value that the shorter benches read
* (benches/settled.py), as gain_settled beside gain.
alterparam signal=5m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus avg vdiff from=2.1m to=2.6m
meas tran early_plus_w1 avg vdiff from=0.75m to=0.85m
meas tran early_plus_w2 avg vdiff from=0.85m to=0.95m
meas tran early_plus_w3 avg vdiff from=0.95m to=1.05m
let vcm = (v(outp)+v(outn))/2-v(vss)
meas tran cm_plus avg vcm from=2.1m to=2.6m
let iin = i(vsignalp)
meas tran in_plus avg iin from=2.1m to=2.6m

alterparam signal=-5m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_minus avg vdiff from=2.1m to=2.6m
meas tran early_minus_w1 avg vdiff from=0.75m to=0.85m
meas tran early_minus_w2 avg vdiff from=0.85m to=0.95m
meas tran early_minus_w3 avg vdiff from=0.95m to=1.05m
let vcm = (v(outp)+v(outn))/2-v(vss)
meas tran cm_minus avg vcm from=2.1m to=2.6m
let iin = i(vsignalp)
meas tran in_minus avg iin from=2.1m to=2.6m

alterparam signal=25m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus25 avg vdiff from=2.1m to=2.6m
let vcm = (v(outp)+v(outn))/2-v(vss)
meas tran cm_plus25 avg vcm from=2.1m to=2.6m
set wr_singlescale
set wr_vecnames
wrdata function.dat vdiff vcm

* Report gain, common mode and the gain behind 51 kohm electrodes
* Each transient keeps its measures in its own plot, tran1 to tran3 in run order.
let gain = (tran1.out_plus - tran2.out_minus) / 10m
let cm_output_v = (tran1.cm_plus + tran2.cm_minus) / 2
let cm_shift_mv = (cm_plus25 - cm_output_v) * 1e3
let input_resistance_mohm = abs(10m / (tran1.in_plus - tran2.in_minus)) / 1e6
let gain_electrode = gain * input_resistance_mohm / (input_resistance_mohm + 2 * 51k / 1e6)
print gain cm_output_v cm_shift_mv input_resistance_mohm gain_electrode
.endc
.end
