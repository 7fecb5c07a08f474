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
Xdut clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank

* wire and the blanking switches' gates, two of each line's kind on each
Cpr pass_rise vss 22f
Cpf pass_fall vss 22f
Cpbr passb_rise vss 24f
Cpbf passb_fall vss 24f

.control
set num_threads=1
echo "blank_tb: transient to 420 us"
tran 10n 420u
meas tran supply find v(vdd) at=1u
let half = supply / 2

* Window from each clk edge until a gate line reaches its turn-on level
* The NMOS lines turn the switch on near 0.9 V and the PMOS lines near 0.3 V
* at the output common mode, so the earlier of the two ends the window.
echo "blank_tb: timing the window after the edges at 220 and 270 us"
meas tran nmos_rise trig v(clk) val=$&half rise=1 td=215u targ v(pass_rise) val=0.9 rise=1 td=221u
meas tran pmos_rise trig v(clk) val=$&half rise=1 td=215u targ v(passb_rise) val=0.3 fall=1 td=221u
meas tran nmos_fall trig v(clk) val=$&half fall=1 td=265u targ v(pass_fall) val=0.9 rise=1 td=271u
meas tran pmos_fall trig v(clk) val=$&half fall=1 td=265u targ v(passb_fall) val=0.3 fall=1 td=271u
let rise_delay = (nmos_rise + pmos_rise - abs(nmos_rise - pmos_rise)) / 2
let fall_delay = (nmos_fall + pmos_fall - abs(nmos_fall - pmos_fall)) / 2

* Opening at each edge, to the NMOS line at 0.3 V
meas tran open_rise trig v(clk) val=$&half rise=1 td=215u targ v(pass_fall) val=0.3 fall=1 td=215u
meas tran open_fall trig v(clk) val=$&half fall=1 td=265u targ v(pass_rise) val=0.3 fall=1 td=265u

* Fastest slew of the lines between the edges
let slew_max = 0
foreach node pass_rise pass_fall passb_rise passb_fall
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
echo "open_rise = $&open_rise"
echo "open_fall = $&open_fall"
echo "slew_max_v_per_us = $&slew_max"
echo "block_current = $&block_current"
.endc
.end
