Cliset core block testbench

.include corner.sp
.param vsupply={vsup} cin=20p cfb=1p cload=0.2p
.csparam vsupply={vsupply}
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

* output wire loads and vdd wells of each core, and the pair well of the opened one, as the schematic estimates them
cwireoap1 oap1 0 20f
cwireoan1 oan1 0 20f
cwireoap2 oap2 0 20f
cwireoan2 oan2 0 20f
cwireoap3 oap3 0 20f
cwireoan3 oan3 0 20f
cwellpair3 src3 0 44f
cwellvdd vdd 0 991.8f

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

* output common mode, tail headroom and reference currents
echo "running operating point for headroom"
op
let vtail = v(vdd) - v(xcore1.pairsrc)
let tailmargin = @n.xcore1.xota.xmt.nsg13_lv_pmos[vsat]
let iref = @n.xcore1.xcmfb.xmrd.nsg13_lv_pmos[ids]
let vrefdiode = v(vdd) - v(xcore1.xcmfb.refdiode)
let icmfb = @n.xcore1.xcmfb.xmna1.nsg13_lv_nmos[ids] + @n.xcore1.xcmfb.xmnb1.nsg13_lv_nmos[ids]
let icmfb = icmfb + @n.xcore1.xcmfb.xmlp.nsg13_lv_pmos[ids]
let icmfb = icmfb + @n.xcore1.xcmfb.xmptc1d.nsg13_lv_pmos[ids] + @n.xcore1.xcmfb.xmptc2d.nsg13_lv_pmos[ids]
let icmfb = icmfb + @n.xcore1.xcmfb.xmptd1d.nsg13_lv_pmos[ids] + @n.xcore1.xcmfb.xmptd2d.nsg13_lv_pmos[ids]
let vsource = v(vdd) - v(xcore1.xota.topp)
let vfold = v(xcore1.xota.vfref)
echo "tail_vsd = $&vtail"
echo "tail_sat_margin = $&tailmargin"
echo "reference_diode_vsg = $&vrefdiode"
echo "reference_current = $&iref"
echo "source_vsd = $&vsource"
echo "fold_reference = $&vfold"
echo "cmfb_current = $&icmfb"

* each output at its extreme of 0.25 V around the common mode
echo "running output swing of 0.5 V"
op
let cm0 = (v(oap2) + v(oan2))/2
set cmzero = $&cm0
echo "output_cm_open_loop = $&cm0"
foreach swing 0.25 -0.25
  echo "running swing $swing"
  alter vofsp dc = $swing
  alter vofsn dc = -$swing
  op
  if $swing > 0
    let vlow = v(oan2)
    let vhigh = v(oap2)
    let lowcascode = @n.xcore2.xota.xmcn.nsg13_lv_nmos[vsat]
    let lowsink = min(@n.xcore2.xota.xmsn.nsg13_lv_nmos[vsat], @n.xcore2.xota.xmscn.nsg13_lv_nmos[vsat])
    let highcascode = @n.xcore2.xota.xmpcp.nsg13_lv_pmos[vsat]
    let highsource = @n.xcore2.xota.xmpscp.nsg13_lv_pmos[vsat]
  else
    let vlow = v(oap2)
    let vhigh = v(oan2)
    let lowcascode = @n.xcore2.xota.xmcp.nsg13_lv_nmos[vsat]
    let lowsink = min(@n.xcore2.xota.xmsp.nsg13_lv_nmos[vsat], @n.xcore2.xota.xmscp.nsg13_lv_nmos[vsat])
    let highcascode = @n.xcore2.xota.xmpcn.nsg13_lv_pmos[vsat]
    let highsource = @n.xcore2.xota.xmpscn.nsg13_lv_pmos[vsat]
  end
  let cm1 = (v(oap2) + v(oan2))/2
  let cmshift = cm1 - $cmzero
  let swingout = v(oap2) - v(oan2)
  let vtailswing = v(vdd) - v(xcore2.pairsrc)
  let vinswing = v(gp2)
  let lowknee = vlow - lowcascode
  let highknee = vhigh + highcascode
  echo "differential_output = $&swingout"
  echo "gate_voltage_at_swing = $&vinswing"
  echo "output_cm_shift = $&cmshift"
  echo "low_output = $&vlow"
  echo "low_knee = $&lowknee"
  echo "low_cascode_margin = $&lowcascode"
  echo "low_sink_margin = $&lowsink"
  echo "high_output = $&vhigh"
  echo "high_knee = $&highknee"
  echo "high_cascode_margin = $&highcascode"
  echo "high_source_margin = $&highsource"
  echo "tail_vsd_at_swing = $&vtailswing"
  ac dec 20 0.01 10
  meas ac dc_gain_swing_db find vdb(gain2) at=0.1
  echo "dc_gain_swing_db = $&dc_gain_swing_db"
  destroy
end
.endc
.end
