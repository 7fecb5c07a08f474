* Cliset loop stability on the unchopped path
* signoff runs this deck through benches/phase_one_run.py, which gives its operating point a first
* guess from the reset state (design notes, phase-one operating point)
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

* amplifier held in phase 1, both loops opened at gates
* The blanking lines are tied as well, because with the timer in place the
* operating point at tt did not converge (design notes, loop bench operating point).
xhold p1 p1b p2 p2b q1 q1b q2 q2b rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss phase_one
xpassr pass_rise vdd vss sg13g2_tielo
xpassf pass_fall vdd vss sg13g2_tiehi
xpassbr passb_rise vdd vss sg13g2_tiehi
xpassbf passb_fall vdd vss sg13g2_tielo
xpath inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall vgp vgn oap oan vcmref vdd vss ibias signal_path
xota gatep gaten oap oan pairsrc pairsrc vcmp vcmn vbp ibias vdd vss ota
xcmfb sensep sensen vcmref vcmp vcmn vbp ibias vdd vss cmfb

* wire loads and well junctions of the opened core, as its schematic estimates them
cwireoap oap vss 20f
cwireoan oan vss 20f
cwellvdd vdd vss 330.6f
cwellpair pairsrc vss 44f

* differential break at the OTA gates
* The inductors carry DC and open the loop in AC; alter closes them with 1 nH.
lgatep vgp gatep 1e9
lgaten vgn gaten 1e9
cgatep gatep injectp 1
cgaten gaten injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

* common-mode break at the CMFB sense gates
lsensep oap sensep 1e9
lsensen oan sensen 1e9
csensep sensep injectc 1
csensen sensen injectc 1
vinjectc injectc 0 dc 0 ac 1

.control
op

* Print every switch line and check it against phase 1
let supply = v(vdd) - v(vss)
let wrong = 0
print v(p1)-v(vss) v(p1b)-v(vss) v(p2)-v(vss) v(p2b)-v(vss) v(q1)-v(vss) v(q1b)-v(vss) v(q2)-v(vss) v(q2b)-v(vss) v(pass_rise)-v(vss) v(pass_fall)-v(vss) v(passb_rise)-v(vss) v(passb_fall)-v(vss) v(rs)-v(vss) v(rsb)-v(vss)
foreach line p1 p2b q1 q2b pass_fall passb_rise rsb tr4 trb3 trb2 trb1 trb0
  if v($line) - v(vss) < 0.95 * supply
    echo "switch line $line is low, where phase 1 holds it high"
    let wrong = wrong + 1
  end
end
foreach line p1b p2 q1b q2 passb_fall pass_rise rs tr3 tr2 tr1 tr0 trb4
  if v($line) - v(vss) > 0.05 * supply
    echo "switch line $line is high, where phase 1 holds it low"
    let wrong = wrong + 1
  end
end
let vg_v = (v(vgp) + v(vgn)) / 2 - v(vss)
let cm_op_v = (v(oap) + v(oan)) / 2 - v(vss)
let vg_error_mv = (vg_v - cm_op_v) * 1e3
print wrong vg_v cm_op_v vg_error_mv

* Measure the differential loop with the common-mode loop closed
alter lsensep = 1n
alter lsensen = 1n
alter csensep = 1e-18
alter csensen = 1e-18
ac dec 20 10 100meg
let ratio = -(v(vgp) - v(vgn)) / (v(gatep) - v(gaten))
let loop_db = db(ratio)
let loop_deg = 180 / pi * cph(ratio)
meas ac unity_dm when loop_db=0 fall=1
meas ac phase_dm find loop_deg at=unity_dm
let unity_dm_khz = unity_dm / 1e3
let pm_dm = 180 + phase_dm

* Measure the common-mode loop with the differential loop closed
alter lsensep = 1e9
alter lsensen = 1e9
alter csensep = 1
alter csensen = 1
alter lgatep = 1n
alter lgaten = 1n
alter cgatep = 1e-18
alter cgaten = 1e-18
ac dec 20 10 100meg
let ratio = -(v(oap) + v(oan)) / (v(sensep) + v(sensen))
let loop_db = db(ratio)
let loop_deg = 180 / pi * cph(ratio)
meas ac unity_cm when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=unity_cm
let unity_cm_khz = unity_cm / 1e3
let pm_cm = 180 + phase_cm

* Report the margins only from a phase-1 operating point
if op1.wrong > 0
  echo "no margins, because the switch lines are not in phase 1"
else
  if abs(op1.vg_error_mv) > 50
    echo "no margins, because vgp and vgn sit more than 50 mV from the output common mode"
  else
    let pm_dm_deg = ac1.pm_dm
    let pm_cm_deg = pm_cm
    let unity_dm_khz = ac1.unity_dm_khz
    print unity_dm_khz pm_dm_deg unity_cm_khz pm_cm_deg
  end
end

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
