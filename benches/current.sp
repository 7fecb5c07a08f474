* Cliset supply current while chopping
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/reset_guess.sp
.include $ROOT/benches/edges_flops.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Average over the four whole periods after chopping starts at 0.6 ms
tran 0.25u 1.0m 0 1u
rusage trantime
meas tran supply avg i(vsupply) from=0.6m to=1.0m
let idd_ua = -supply * 1e6
print idd_ua

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
