* Cliset start-up from a supply ramp
.include $ROOT/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Ramp the supply from zero with no operating point, +20 mV from the tester
alterparam ramp=1
alterparam signal=20m
reset
tran 0.25u 8m 0 1u uic
let vdiff = v(outp,outn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdiff
.endc
.end
