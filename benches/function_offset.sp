* Cliset gain across the electrode offset
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Read both signs of each level in one run from reset
* Chopping starts at 0.6 ms and the low-pass then settles as one exponential, so three
* whole periods before the turn and three after it give each settled output
* (benches/settled.py). The signal turns mid-phase, 25 us after a clk edge.
alterparam turn=1.075m
alterparam signal=15m
alterparam signal_after=-15m
reset
tran 0.25u 1.45m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus15_w1 avg vdiff from=0.75m to=0.85m
meas tran out_plus15_w2 avg vdiff from=0.85m to=0.95m
meas tran out_plus15_w3 avg vdiff from=0.95m to=1.05m
meas tran out_minus15_w1 avg vdiff from=1.15m to=1.25m
meas tran out_minus15_w2 avg vdiff from=1.25m to=1.35m
meas tran out_minus15_w3 avg vdiff from=1.35m to=1.45m

alterparam signal=25m
alterparam signal_after=-25m
reset
tran 0.25u 1.45m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus25_w1 avg vdiff from=0.75m to=0.85m
meas tran out_plus25_w2 avg vdiff from=0.85m to=0.95m
meas tran out_plus25_w3 avg vdiff from=0.95m to=1.05m
meas tran out_minus25_w1 avg vdiff from=1.15m to=1.25m
meas tran out_minus25_w2 avg vdiff from=1.25m to=1.35m
meas tran out_minus25_w3 avg vdiff from=1.35m to=1.45m

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
