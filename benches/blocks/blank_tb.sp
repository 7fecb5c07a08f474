blank block testbench

.include corner.sp
.include ../../cells/blank.spice

* supplies, vss through 200 ohm
Rsub vss 0 200
Vdd vdd vss {vsup}

* bias diode as in the OTA, 1 uA from vdd
Ibias vdd ibias 1u
XMbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* 10 kHz clock through 1 kohm
Vclk source vss pulse(0 {vsup} 20u 20n 20n 49.98u 100u)
Rclk source clk 1k
Xdut clk pass passb ibias vdd vss blank

* wire and the two blanking switches' gates
Cpass pass vss 22f
Cpassb passb vss 24f

.control
set num_threads=1
echo "blank_tb: transient to 420 us"
tran 10n 420u
meas tran supply find v(vdd) at=1u
let half = supply / 2

* Window from each clk edge until both gate lines have crossed half supply
echo "blank_tb: timing the window after the edges at 220 and 270 us"
meas tran pass_rise trig v(clk) val=$&half rise=1 td=215u targ v(pass) val=$&half rise=1 td=221u
meas tran passb_rise trig v(clk) val=$&half rise=1 td=215u targ v(passb) val=$&half fall=1 td=221u
meas tran pass_fall trig v(clk) val=$&half fall=1 td=265u targ v(pass) val=$&half rise=1 td=271u
meas tran passb_fall trig v(clk) val=$&half fall=1 td=265u targ v(passb) val=$&half fall=1 td=271u
let rise_delay = (pass_rise + passb_rise + abs(pass_rise - passb_rise)) / 2
let fall_delay = (pass_fall + passb_fall + abs(pass_fall - passb_fall)) / 2

* Opening at each edge
meas tran pass_open_rise trig v(clk) val=$&half rise=1 td=215u targ v(pass) val=$&half fall=1 td=215u
meas tran passb_open_rise trig v(clk) val=$&half rise=1 td=215u targ v(passb) val=$&half rise=1 td=215u
meas tran pass_open_fall trig v(clk) val=$&half fall=1 td=265u targ v(pass) val=$&half fall=1 td=265u
meas tran passb_open_fall trig v(clk) val=$&half fall=1 td=265u targ v(passb) val=$&half rise=1 td=265u

* Fastest slew of the nodes that move at the timer's crossing
let slew_max = 0
foreach node pass passb xdut.sharp xdut.settled
  let slope = abs(deriv(v($node))) / 1e6
  meas tran slope_rise max slope from=221u to=269u
  meas tran slope_fall max slope from=271u to=319u
  let slew_max = (slope_rise + slew_max + abs(slope_rise - slew_max)) / 2
  let slew_max = (slope_fall + slew_max + abs(slope_fall - slew_max)) / 2
end

meas tran supply_current avg i(vdd) from=220u to=420u
let block_current = -supply_current - 1u
echo "rise_delay = $&rise_delay"
echo "fall_delay = $&fall_delay"
echo "pass_open_rise = $&pass_open_rise"
echo "passb_open_rise = $&passb_open_rise"
echo "pass_open_fall = $&pass_open_fall"
echo "passb_open_fall = $&passb_open_fall"
echo "slew_max_v_per_us = $&slew_max"
echo "block_current = $&block_current"
.endc
.end
