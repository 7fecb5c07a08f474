* Supply current while chopping
.include $ROOT/cells/core.spice
.include $ROOT/cells/cliset.spice
.option method=gear maxord=1 reltol=1e-4

* supplies and substrate
vsupply vdd vss dc {vdd}
rsub vss 0 200
ibias vdd ibias dc 1u

* clean analog ground
vagnd agnd_source 0 dc 0.2
ragnd agnd_source agnd 100

* clock, reset and trim at code 16
vclk clk_source vss pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclk clk_source clk 1k
vreset reset_source vss pwl(0 0 75u 0 75.02u {vdd})
rreset reset_source rst_n 1k
vtrim4 trim4_source vss dc {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k

* tester source at zero input
vsignalp sourcep 0 dc 0.2
rtesterp sourcep inp 1k
vsignaln sourcen 0 dc 0.2
rtestern sourcen inn 1k

* next stage
cloadp outp vss 2p
cloadn outn vss 2p
xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
tran 0.25u 1.0m 0 1u
meas tran supply avg i(vsupply) from=0.6m to=1.0m
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
