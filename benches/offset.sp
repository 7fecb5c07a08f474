* Residual input offset under mismatch
.include $ROOT/cells/core.spice
.include $ROOT/cells/cliset.spice

* fast solver settings, because 20 samples with the robust ones would need hours
.option reltol=1e-3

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

* electrodes with no offset
vsignalp sourcep 0 dc 0.2
relectrodep sourcep inp 51k
celectrodep sourcep inp 47n
vsignaln sourcen 0 dc 0.2
relectroden sourcen inn 51k
celectroden sourcen inn 47n

* next stage
cloadp outp vss 2p
cloadn outn vss 2p
xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
tran 0.25u 2.5m 0 1u
meas tran vout avg v(outp,outn) from=2.0m to=2.5m
let vos_uv = vout / 20 * 1e6
print vos_uv
.endc
.end
