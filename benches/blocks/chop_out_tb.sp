chop_out block testbench

.include corner.sp
.include ../../cells/chop_out.spice

* supplies, phase 1 closed
Vss vss 0 0
Vdd vdd vss {vsup}
Vq1 q1 vss {vsup}
Vq1b q1b vss 0
Vq2 q2 vss 0
Vq2b q2b vss {vsup}

* OTA outputs around 0.45 V
Vop oap 0 dc 0.45 ac 0.5
Von oan 0 dc 0.45 ac 0.5 180
Xdut oap oan outp outn q1 q1b q2 q2b vdd vss chop_out
Cloadp outp 0 2p
Cloadn outn 0 2p

* second copy with 0.1 V across the resistor to read the gate drop
Vop3 oap3 0 0.45
Von3 oan3 0 0.45
Voutp3 outp3 0 0.35
Voutn3 outn3 0 0.35
Xron oap3 oan3 outp3 outn3 vdd vss vss vdd vdd vss chop_out

.control
set num_threads=1

* differential low-pass corner
ac dec 20 10 100k
let gain = mag(v(outp)-v(outn))/mag(v(oap)-v(oan))
meas ac gain_low find gain at=10
let level = gain_low/sqrt(2)
meas ac lowpass_corner when gain=level cross=1
echo "gain_low = $&gain_low"
echo "lowpass_corner = $&lowpass_corner"

* gate on-resistance at 0.2, 0.45 and 0.7 V
foreach level 0.2 0.45 0.7
  alter vop3 dc=$level
  let lowered = $level - 0.1
  alter voutp3 dc=$&lowered
  op
  let resistance = (v(oap3)-v(xron.ap))/i(voutp3)
  let rhigh = (v(xron.ap)-v(outp3))/i(voutp3)
  echo "ron_$level = $&resistance"
  echo "rhigh_$level = $&rhigh"
end
.endc
.end
