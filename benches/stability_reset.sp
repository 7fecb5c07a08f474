* Cliset loop stability in reset
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

* amplifier held in reset, differential loop opened at the OTA gates
xhold p1 p1b p2 p2b q1 q1b q2 q2b rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss reset_state
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank
xpath inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall vgp vgn oap oan vcmref vdd vss ibias signal_path
xcore gatep gaten oap oan vcmref ibias vdd vss core
lgatep vgp gatep 1e9
lgaten vgn gaten 1e9
cgatep gatep injectp 1
cgaten gaten injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

.control
op

* Print every switch line and check it against reset
let supply = v(vdd) - v(vss)
let wrong = 0
print v(p1)-v(vss) v(p1b)-v(vss) v(p2)-v(vss) v(p2b)-v(vss) v(q1)-v(vss) v(q1b)-v(vss) v(q2)-v(vss) v(q2b)-v(vss) v(pass_rise)-v(vss) v(pass_fall)-v(vss) v(passb_rise)-v(vss) v(passb_fall)-v(vss) v(rs)-v(vss) v(rsb)-v(vss)
foreach line p1b p2b q1b q2b pass_fall passb_rise rs tr4 trb3 trb2 trb1 trb0
  if v($line) - v(vss) < 0.95 * supply
    echo "switch line $line is low, where reset holds it high"
    let wrong = wrong + 1
  end
end
foreach line p1 p2 q1 q2 passb_fall pass_rise rsb tr3 tr2 tr1 tr0 trb4
  if v($line) - v(vss) > 0.05 * supply
    echo "switch line $line is high, where reset holds it low"
    let wrong = wrong + 1
  end
end
print wrong

* Measure the differential loop through the shorted feedback capacitors
ac dec 20 10 100meg
let ratio = -(v(vgp) - v(vgn)) / (v(gatep) - v(gaten))
let loop_db = db(ratio)
let loop_deg = 180 / pi * cph(ratio)
meas ac unity_reset when loop_db=0 fall=1
meas ac phase_reset find loop_deg at=unity_reset
let unity_reset_khz = unity_reset / 1e3
let pm_reset_deg = 180 + phase_reset
if op1.wrong = 0
  print unity_reset_khz pm_reset_deg
else
  echo "no margin, because the switch lines are not in reset"
end

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
