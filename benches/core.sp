* Cliset core open-loop gain

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 1u

* gates held at the outputs through 1e12 H, one gate driven through 1 F
vdrive drive 0 dc 0 ac 1
cdrivep drive gatep 1
cdriven 0 gaten 1
lholdp oan gatep 1e12
lholdn oap gaten 1e12
cloadp oap 0 1.2p
cloadn oan 0 1.2p
xcore gatep gaten oap oan vcmref ibias vdd 0 core

.control
op
let common = (v(oap) + v(oan)) / 2
echo "output_cm = $&common"

ac dec 10 0.01 10
let gain = db(v(oap) - v(oan))
meas ac dc_gain_db find gain at=0.1
.endc
.end
