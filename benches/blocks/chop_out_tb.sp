chop_out block testbench

.include corner.sp
.include ../../cells/chop_out.spice
.include ../../cells/blank.spice

* supplies, phase 1 closed, blanking switches on
Vss vss 0 0
Vdd vdd vss {vsup}
Vq1 q1 vss {vsup}
Vq1b q1b vss 0
Vq2 q2 vss 0
Vq2b q2b vss {vsup}

* OTA outputs around 0.45 V
Vop oap 0 dc 0.45 ac 0.5
Von oan 0 dc 0.45 ac 0.5 180
Xdut oap oan outp outn q1 q1b q2 q2b vdd vss vss vdd vdd vss chop_out
Cloadp outp 0 2p
Cloadn outn 0 2p

* second copy with 0.1 V across the resistor to read the switch drops
Vop3 oap3 0 0.45
Von3 oan3 0 0.45
Voutp3 outp3 0 0.35
Voutn3 outn3 0 0.35
Xron oap3 oan3 outp3 outn3 vdd vss vss vdd vdd vss vss vdd vdd vss chop_out

* third copy blanked by the timer, 0.1 V across the resistor
Ibias vdd ibias 1u
XMbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u
Vclk clk_source vss pulse(0 {vsup} 20u 20n 20n 49.98u 100u)
Rclk clk_source clk 1k
Xtimer clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank
Cwpr pass_rise vss 20f
Cwpf pass_fall vss 20f
Cwpbr passb_rise vss 20f
Cwpbf passb_fall vss 20f
Vop4 oap4 0 0.45
Von4 oan4 0 0.45
Voutp4 outp4 0 0.35
Voutn4 outn4 0 0.35
Xblanked oap4 oan4 outp4 outn4 vdd vss vss vdd pass_rise pass_fall passb_rise passb_fall vdd vss chop_out

.control
set num_threads=1

* differential low-pass corner
echo "chop_out_tb: low-pass corner"
ac dec 20 10 100k
let gain = mag(v(outp)-v(outn))/mag(v(oap)-v(oan))
meas ac gain_low find gain at=10
let level = gain_low/sqrt(2)
meas ac lowpass_corner when gain=level cross=1
echo "gain_low = $&gain_low"
echo "lowpass_corner = $&lowpass_corner"

* chopper and blanking switch on-resistance at 0.2, 0.45 and 0.7 V
echo "chop_out_tb: switch on-resistance"
foreach level 0.2 0.45 0.7
  alter vop3 dc=$level
  let lowered = $level - 0.1
  alter voutp3 dc=$&lowered
  op
  let resistance = (v(oap3)-v(xron.ap))/i(voutp3)
  let blanking = (v(xron.ap)-v(xron.lpp))/i(voutp3)
  let rhigh = (v(xron.lpp)-v(outp3))/i(voutp3)
  echo "ron_$level = $&resistance"
  echo "ron_blank_$level = $&blanking"
  echo "rhigh_$level = $&rhigh"
end

* Time the blanking window by the current into the low-pass
* The window ends where the current is back to 90% of its level just
* before the next clk edge.
echo "chop_out_tb: blanking window from the timer, transient to 330 us"
tran 10n 330u
let current = i(voutp4)
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran steady_rise find current at=268u
meas tran steady_fall find current at=318u
let level_rise = 0.9 * steady_rise
let level_fall = 0.9 * steady_fall
meas tran blank_rise trig v(clk) val=$&half rise=1 td=215u targ current val=$&level_rise rise=1 td=221u
meas tran blank_fall trig v(clk) val=$&half fall=1 td=265u targ current val=$&level_fall rise=1 td=271u
meas tran blanked_max max current from=221u to=225u
let blank_rise_us = blank_rise * 1e6
let blank_fall_us = blank_fall * 1e6
let blanked_leak = blanked_max / steady_rise
echo "blank_rise_us = $&blank_rise_us"
echo "blank_fall_us = $&blank_fall_us"
echo "blanked_leak = $&blanked_leak"
.endc
.end
