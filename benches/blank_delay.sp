* Cliset blanking window at the output chopper
.include $ROOT/benches/fixture.sp

* timer and output chopper as in the top level
* The output chopper is held in phase 1, and the OTA outputs swap at each clk
* edge as the chopped signal does, so the window can be read from reset.
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank
xchopout oap oan outp outn q1 q1b q2 q2b pass_rise pass_fall passb_rise passb_fall vdd vss chop_out
xq1 q1 vdd vss sg13g2_tiehi
xq1b q1b vdd vss sg13g2_tielo
xq2 q2 vdd vss sg13g2_tielo
xq2b q2b vdd vss sg13g2_tiehi

* bias diode as in the OTA, fed by the fixture's 1 uA
xmbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* OTA outputs 0.1 V apart around the output common mode, swapping with clk
vop oap_source vss pulse(0.4 0.5 50u 20n 20n 49.98u 100u)
rop oap_source oap 10k
von oan_source vss pulse(0.5 0.4 50u 20n 20n 49.98u 100u)
ron oan_source oan 10k

* wire loads as in the top level
cwq1 q1 vss 20f
cwq1b q1b vss 20f
cwq2 q2 vss 20f
cwq2b q2b vss 20f
cwpassr pass_rise vss 20f
cwpassf pass_fall vss 20f
cwpassbr passb_rise vss 20f
cwpassbf passb_fall vss 20f
cwoap oap vss 20f
cwoan oan vss 20f

.control
tran 0.25u 320u 0 1u
rusage trantime
let clk_v = v(clk) - v(vss)
let supply_v = v(vdd) - v(vss)
meas tran supply find supply_v at=240u
let half = supply / 2

* Time the window after a rising and a falling clk edge
* The switch conducts once lpp follows ap, that is once its resistance is
* under a tenth of rhigh's, whichever gate line turns it on first.
echo "blank_delay: timing the window after the clk edges at 250 and 300 us"
let follow = abs(v(xchopout.lpp) - v(xchopout.ap)) / abs(v(outp) - v(xchopout.ap))
meas tran edge_rise when clk_v=$&half rise=1 td=245u
meas tran edge_fall when clk_v=$&half fall=1 td=295u
meas tran on_rise when follow=0.1 fall=1 td=251u
meas tran on_fall when follow=0.1 fall=1 td=301u
let window_rise_us = 1e6 * (on_rise - edge_rise)
let window_fall_us = 1e6 * (on_fall - edge_fall)

* Find the fastest slew away from the clk edges
* Nodes that move between the edges must stay slow enough that a 1 us time
* step moves them by well under 0.2 V.
let slew_max = 0
foreach node pass_rise pass_fall passb_rise passb_fall
  let slope = abs(deriv(v($node))) / 1e6
  meas tran slope_rise max slope from=251u to=299u
  meas tran slope_fall max slope from=301u to=320u
  let slew_max = (slope_rise + slew_max + abs(slope_rise - slew_max)) / 2
  let slew_max = (slope_fall + slew_max + abs(slope_fall - slew_max)) / 2
end

let slew_v_per_us = slew_max
print window_rise_us window_fall_us slew_v_per_us
echo "window_us = $&window_rise_us"
echo "window_us = $&window_fall_us"

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
