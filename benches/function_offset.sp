* Cliset gain across the electrode offset
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Start every run from reset, so the low-pass starts at the common mode
* Chopping starts at 0.6 ms and the low-pass has settled by 2.1 ms, so five periods from 2.1 ms are read.
alterparam signal=15m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus15 avg vdiff from=2.1m to=2.6m

alterparam signal=25m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus25 avg vdiff from=2.1m to=2.6m

alterparam signal=-15m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_minus15 avg vdiff from=2.1m to=2.6m

alterparam signal=-25m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_minus25 avg vdiff from=2.1m to=2.6m

* Report the gain between 15 and 25 mV on each side
* Each transient keeps its measures in its own plot, tran1 to tran4 in run order.
let gain_offset_positive = (tran2.out_plus25 - tran1.out_plus15) / 10m
let gain_offset_negative = (tran3.out_minus15 - out_minus25) / 10m
print gain_offset_positive gain_offset_negative
.endc
.end
