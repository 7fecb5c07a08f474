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

* Carry the electrode drop on to its settled value
* The electrodes settle with 51k x 47n = 2.4 ms, longer than the run, so the drop
* that the input current leaves across them still moves. Its remaining change is
* the time constant times its slope over the window.
let electrode = (v(sourcep)-v(inp)) - (v(sourcen)-v(inn))
meas tran electrode_start avg electrode from=2.1m to=2.2m
meas tran electrode_end avg electrode from=2.5m to=2.6m
let electrode_rest_uv = -(electrode_end - electrode_start) / 0.4m * 51k * 47n * 1e6
let vos_read_uv = vout / 20 * 1e6
let vos_uv = vos_read_uv + electrode_rest_uv
print vos_read_uv electrode_rest_uv vos_uv
.endc
.end
