* Cliset output shift for a 100 mV supply step
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Compare a steady run with one stepped at 1.5 ms, both behind +20 mV electrodes
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 3.0m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_steady avg vdiff from=2.5m to=3.0m

alterparam stepped=1
reset
tran 0.25u 3.0m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_stepped avg vdiff from=2.5m to=3.0m

.endc
.end
