Cliset core block testbench

.param vsupply=1.2 cin=20p cfb=1p cload=0.2p
.csparam vsupply={vsupply}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.include ../../build/cells/ota.spice
.include ../../build/cells/cmfb.spice
.include ../../cells/core.spice

* supply and bias
vsup vsrc 0 {vsupply}
rsup vsrc vdd 1
ibias1 vdd ibias1 1u
ibias2 vdd ibias2 1u
ibias3 vdd ibias3 1u

* DC feedback paths are 1e12 H inductors rather than 1e12 ohm resistors, because the
* input pair gate leakage (tens of pA) would lift the gates by volts through 1e12 ohm.

* closed loop, broken at the OTA gates in AC (1 F injects, 1e12 H holds DC)
rsp 0 spr 50
rsn 0 snr 50
cinp spr fbp {cin}
cinn snr fbn {cin}
cfbp fbp oan1 {cfb}
cfbn fbn oap1 {cfb}
lfbp fbp oan1 1e12
lfbn fbn oap1 1e12
lbrkp fbp gp1 1e12
lbrkn fbn gn1 1e12
vinj injp 0 dc 0 ac 0.5
einj injn 0 injp 0 -1
cinjp injp gp1 1
cinjn injn gn1 1
cldp1 oap1 0 {cload}
cldn1 oan1 0 {cload}
xcore1 gp1 gn1 oap1 oan1 vcmref1 ibias1 vdd 0 core
edl loopd 0 fbp fbn -1

* open loop, output swing set by vofsp and vofsn with the gates kept at the output common mode
vnd nd 0 dc 0 ac 1
ednp ndp 0 nd 0 0.5
ednn ndn 0 nd 0 -0.5
vofsp ofsp2 oan2 dc 0
vofsn ofsn2 oap2 dc 0
lofp ofsp2 gp2 1e12
lofn ofsn2 gn2 1e12
cndp ndp gp2 1
cndn ndn gn2 1
cldp2 oap2 0 {cload+cfb}
cldn2 oan2 0 {cload+cfb}
xcore2 gp2 gn2 oap2 oan2 vcmref2 ibias2 vdd 0 core
edo gain2 0 oap2 oan2 1
izref 0 vcmref2 dc 0 ac 1n

* common-mode loop, broken at the CMFB sense gates
rsp3 0 spr3 50
rsn3 0 snr3 50
cinp3 spr3 fbp3 {cin}
cinn3 snr3 fbn3 {cin}
cfbp3 fbp3 oan3 {cfb}
cfbn3 fbn3 oap3 {cfb}
lfbp3 fbp3 oan3 1e12
lfbn3 fbn3 oap3 1e12
cldp3 oap3 0 {cload}
cldn3 oan3 0 {cload}
xota3 fbp3 fbn3 oap3 oan3 src3 src3 vcmp3 vcmn3 vbp3 ibias3 vdd 0 ota
lcmp oap3 senp3 1e12
lcmn oan3 senn3 1e12
vcinj cinj 0 dc 0 ac 1
ccmp cinj senp3 1
ccmn cinj senn3 1
xcmfb3 senp3 senn3 vcmref3 vcmp3 vcmn3 vbp3 ibias3 vdd 0 cmfb
bcl loopc 0 v=-(v(oap3)+v(oan3))/2

.control
set num_threads=1

echo "running operating point at $&vsupply V"
op
let isupply = -i(vsup)/3 - 1u
let vocm = (v(oap1) + v(oan1))/2
let vref = v(vcmref1)
let vgate = v(gp1)
let vpairsrc = v(xcore1.pairsrc)
let vfold = v(xcore1.xota.foldp)
let itail = @n.xcore1.xota.xmt.nsg13_lv_pmos[ids]
echo "supply_current = $&isupply"
echo "output_cm = $&vocm"
echo "vcmref = $&vref"
echo "input_cm = $&vgate"
echo "pair_source = $&vpairsrc"
echo "fold_node = $&vfold"
echo "tail_current = $&itail"
let igate = i(lbrkp)
echo "gate_leak_current = $&igate"
set tailnominal = $&itail
set refnominal = $&vref

echo "running operating point at supply + 0.1 V"
let vhigh = vsupply + 0.1
alter vsup dc = $&vhigh
op
let itailhigh = @n.xcore1.xota.xmt.nsg13_lv_pmos[ids]
let tailshift = 100*(itailhigh - $tailnominal)/$tailnominal
let vrefhigh = v(vcmref1)
let refshift = vrefhigh - $refnominal
echo "tail_shift_pct_per_100mV = $&tailshift"
echo "vcmref_shift_per_100mV = $&refshift"
alter vsup dc = $&vsupply

echo "running ac"
ac dec 20 0.01 100meg
let phase_loopd = 180/pi*cph(loopd)
let phase_loopc = 180/pi*cph(loopc)
meas ac dc_gain_db find vdb(gain2) at=0.1
let zref = vm(vcmref2)/1e-9
meas ac vcmref_impedance find zref at=1k
meas ac ugf_diff when vdb(loopd)=0
meas ac phase_diff find phase_loopd at=ugf_diff
meas ac cm_loop_dc_db find vdb(loopc) at=0.1
meas ac ugf_cm when vdb(loopc)=0
meas ac phase_cm find phase_loopc at=ugf_cm
let pm_diff = 180 + phase_diff
let pm_cm = 180 + phase_cm
echo "dc_gain_db = $&dc_gain_db"
echo "vcmref_impedance_1k = $&vcmref_impedance"
echo "diff_ugf = $&ugf_diff"
echo "diff_phase_margin = $&pm_diff"
echo "cm_loop_dc_db = $&cm_loop_dc_db"
echo "cm_ugf = $&ugf_cm"
echo "cm_phase_margin = $&pm_cm"

echo "running noise"
noise v(oap2,oan2) vnd dec 10 1k 100k
setplot previous
let vnoise = inoise_spectrum[10]
let fnoise = frequency[10]
echo "noise_frequency = $&fnoise"
echo "input_noise_10k = $&vnoise"

echo "running output swing of 0.5 V"
op
let cm0 = (v(oap2) + v(oan2))/2
set cmzero = $&cm0
alter vofsp dc = 0.25
alter vofsn dc = -0.25
op
let cm1 = (v(oap2) + v(oan2))/2
let cmshift = cm1 - $cmzero
let swing = v(oap2) - v(oan2)
let vinswing = v(gp2)
echo "differential_output = $&swing"
echo "gate_voltage_at_swing = $&vinswing"
echo "output_cm_shift = $&cmshift"
ac dec 20 0.01 10
meas ac dc_gain_swing_db find vdb(gain2) at=0.1
echo "dc_gain_swing_db = $&dc_gain_swing_db"
.endc
.end
