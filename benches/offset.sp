* Cliset residual input offset under mismatch
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Read the output behind electrodes with no offset
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran vout avg vdiff from=2.1m to=2.6m
let vos_uv = vout / 20 * 1e6
print vos_uv
.endc
.end
