* Cliset input noise on the unchopped path
* signoff runs this deck through benches/phase_one_run.py, which gives its operating point a first
* guess from the reset state (design notes, phase-one operating point)
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp

* amplifier held in phase 1 by tie cells, clock low
xhold p1 p1b p2 p2b q1 q1b q2 q2b rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss phase_one
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank
xamp inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss amplifier

* rhigh check, apart from the amplifier
xsense sense 0 0 rhigh w=0.5u l=100u m=1 b=0
isense 0 sense dc 1n
xquiet quiet 0 0 rhigh w=0.5u l=100u m=1 b=0
cquiet quiet 0 0.1p
iquiet 0 quiet dc 0 ac 1
rplain plain 0 1meg
cplain plain 0 0.1p
iplain 0 plain dc 0 ac 1

.control
* Hold the clock low
alter vclk dc = 0
alter @vclk[pulse] = [ 0 0 0 20n 20n 49.98u 100u ]
op

* Print every switch line and check it against phase 1
let supply = v(vdd) - v(vss)
let wrong = 0
print v(p1)-v(vss) v(p1b)-v(vss) v(p2)-v(vss) v(p2b)-v(vss) v(q1)-v(vss) v(q1b)-v(vss) v(q2)-v(vss) v(q2b)-v(vss) v(rs)-v(vss) v(rsb)-v(vss)
print v(tr4)-v(vss) v(tr3)-v(vss) v(tr0)-v(vss) v(trb4)-v(vss) v(trb0)-v(vss) v(pass_rise)-v(vss) v(pass_fall)-v(vss) v(passb_rise)-v(vss) v(passb_fall)-v(vss)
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
print wrong

* Print where the virtual grounds settle with every leakage
let vgp_v = v(xamp.vgp) - v(vss)
let vgn_v = v(xamp.vgn) - v(vss)
let cm_op_v = (v(xamp.oap) + v(xamp.oan)) / 2 - v(vss)
let vg_error_mv = ((vgp_v + vgn_v) / 2 - cm_op_v) * 1e3
print vgp_v vgn_v cm_op_v vg_error_mv

* Refer the output noise at 10 kHz to the differential input
alter @vsignalp[acmag] = 1
noise v(outp,outn) vsignalp lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
if op1.wrong > 0
  echo "no noise figure, because the switch lines are not in phase 1"
else
  if abs(op1.vg_error_mv) > 50
    echo "no noise figure, because vgp and vgn sit more than 50 mV from the output common mode"
  else
    print vn_nv
  end
end

* Check that rhigh makes its thermal noise, against a plain 1 Mohm resistor
noise v(quiet) iquiet lin 1 1k 1k
noise v(plain) iplain lin 1 1k 1k
let rhigh_ohm = op1.v(sense) / 1n
let rhigh_noise_ratio = noise2.onoise_spectrum / noise3.onoise_spectrum / sqrt(rhigh_ohm / 1meg)
print rhigh_noise_ratio

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
