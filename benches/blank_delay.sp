* Cliset blanking window at the output chopper
.include $ROOT/benches/fixture.sp

* logic, timer and output chopper as in the top level
xlogic clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen
xblank clk pass passb ibias vdd vss blank
xchopout oap oan outp outn q1 q1b q2 q2b pass passb vdd vss chop_out

* bias diode as in the OTA, fed by the fixture's 1 uA
xmbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* OTA outputs 0.1 V apart around the output common mode
vop oap_source vss dc 0.5
rop oap_source oap 10k
von oan_source vss dc 0.4
ron oan_source oan 10k

* wire loads as in the top level
cwq1 q1 vss 20f
cwq1b q1b vss 20f
cwq2 q2 vss 20f
cwq2b q2b vss 20f
cwpass pass vss 20f
cwpassb passb vss 20f
cwoap oap vss 20f
cwoan oan vss 20f

.control
tran 0.25u 320u 0 1u
let clk_v = v(clk) - v(vss)
let pass_v = v(pass) - v(vss)
let passb_v = v(passb) - v(vss)
let supply_v = v(vdd) - v(vss)
meas tran supply find supply_v at=240u
let half = supply / 2

* Time the window after a rising and a falling clk edge
* The window ends when both gate lines have crossed half supply, so the
* later of the two crossings is taken.
echo "blank_delay: timing the window after the clk edges at 250 and 300 us"
meas tran pass_on_rise trig clk_v val=$&half rise=1 td=245u targ pass_v val=$&half rise=1 td=251u
meas tran passb_on_rise trig clk_v val=$&half rise=1 td=245u targ passb_v val=$&half fall=1 td=251u
meas tran pass_on_fall trig clk_v val=$&half fall=1 td=295u targ pass_v val=$&half rise=1 td=301u
meas tran passb_on_fall trig clk_v val=$&half fall=1 td=295u targ passb_v val=$&half fall=1 td=301u
let window_rise_us = 1e6 * (pass_on_rise + passb_on_rise + abs(pass_on_rise - passb_on_rise)) / 2
let window_fall_us = 1e6 * (pass_on_fall + passb_on_fall + abs(pass_on_fall - passb_on_fall)) / 2

* Time the switch opening at each edge
meas tran pass_off_rise trig clk_v val=$&half rise=1 td=245u targ pass_v val=$&half fall=1 td=245u
meas tran passb_off_rise trig clk_v val=$&half rise=1 td=245u targ passb_v val=$&half rise=1 td=245u
meas tran pass_off_fall trig clk_v val=$&half fall=1 td=295u targ pass_v val=$&half fall=1 td=295u
meas tran passb_off_fall trig clk_v val=$&half fall=1 td=295u targ passb_v val=$&half rise=1 td=295u
let open_rise_ns = 1e9 * (pass_off_rise + passb_off_rise + abs(pass_off_rise - passb_off_rise)) / 2
let open_fall_ns = 1e9 * (pass_off_fall + passb_off_fall + abs(pass_off_fall - passb_off_fall)) / 2

* Find the fastest slew away from the clk edges
* Nodes that move at the timer's crossing must stay slow enough that a
* 26 ns time step moves them by well under 0.1 V.
let slew_max = 0
foreach node pass passb xblank.sharp xblank.settled
  let slope = abs(deriv(v($node))) / 1e6
  meas tran slope_rise max slope from=251u to=299u
  meas tran slope_fall max slope from=301u to=320u
  let slew_max = (slope_rise + slew_max + abs(slope_rise - slew_max)) / 2
  let slew_max = (slope_fall + slew_max + abs(slope_fall - slew_max)) / 2
end

let slew_v_per_us = slew_max
print window_rise_us window_fall_us open_rise_ns open_fall_ns slew_v_per_us
echo "window_us = $&window_rise_us"
echo "window_us = $&window_fall_us"
.endc
.end
