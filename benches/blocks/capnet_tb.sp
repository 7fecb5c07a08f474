capnet block testbench

* corner, and the core's output common mode, reference and gate current there
.include corner.sp
.include levels.sp
.include ../../cells/capnet.spice
.param mode=0 b4=1 b3=0 b2=0 b1=0 b0=0 amp=0.25 vgp_hold=0.5 vgn_hold=0.5

* supplies and switch levels
Vss vss 0 0
Vdd vdd vss 'vsup'
Vrs rs vss 0
Vrsb rsb vss 'vsup'
Vtr4 tr4 vss 'vsup*b4'
Vtr3 tr3 vss 'vsup*b3'
Vtr2 tr2 vss 'vsup*b2'
Vtr1 tr1 vss 'vsup*b1'
Vtr0 tr0 vss 'vsup*b0'
Vtrb4 trb4 vss 'vsup*(1-b4)'
Vtrb3 trb3 vss 'vsup*(1-b3)'
Vtrb2 trb2 vss 'vsup*(1-b2)'
Vtrb1 trb1 vss 'vsup*(1-b1)'
Vtrb0 trb0 vss 'vsup*(1-b0)'

* bias diode as in the OTA, 1 uA from vdd
Ibias vdd ibias 1u
XMbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* common-mode reference through 300 kohm, at the core's level
Vref reference 0 'vref'
Rref reference vcmref 300k

* differential input around agnd
Vxp xp 0 dc 0.2 ac 0.5
Vxn xn 0 dc 0.2 ac 0.5 180

* Tests 0 to 2 hold phase 1, as the tie cells do in the noise and loop benches.
* Test 3 chops with the 10 us blanking window, starting in phase 1.
* output chopper phases
.if (mode == 3)
Vq1 q1 vss pulse('vsup' 0 49.98u 20n 20n 59.96u 100u)
Vq1b q1b vss pulse(0 'vsup' 49.98u 20n 20n 59.96u 100u)
Vq2 q2 vss pulse(0 'vsup' 60u 20n 20n 39.96u 100u)
Vq2b q2b vss pulse('vsup' 0 60u 20n 20n 39.96u 100u)
.else
Vq1 q1 vss 'vsup'
Vq1b q1b vss 0
Vq2 q2 vss 0
Vq2b q2b vss 'vsup'
.endif

* The stand-in's DC path is cut so that the pseudo-resistors alone set vgp and vgn.
* Its operating point does not converge at every corner unless each virtual ground
* also sees 10 Tohm to the output level, which is 0.04% of the string's conductance.
* test 0: ideal OTA stand-in, gain 1e5 above 1 mHz
.if (mode == 0)
Esense sense 0 vgp vgn 1
Csense sense cut 1
Rsense cut 0 1k
Eop oap 0 vol='vcm + 0.5e5*v(cut)'
Eon oan 0 vol='vcm - 0.5e5*v(cut)'
Vlevel level0 0 'vcm'
Rtiep vgp level0 10T
Rtien vgn level0 10T
.endif

* test 1: outputs at their DC level, the pair's gate current into each virtual ground
.if (mode == 1)
Voap oap 0 'vcm'
Voan oan 0 'vcm'
Igp 0 vgp 'igate'
Ign 0 vgn 'igate'
.endif

* test 2: vgp swept against oan
.if (mode == 2)
Voap oap 0 'vcm'
Voan oan 0 'vcm'
Vcm level 0 'vcm'
Vgp vgp level 0
Ign 0 vgn 'igate'
.endif

* test 3: chopped outputs with 2 us edges, virtual grounds held at their test 1 level
.if (mode == 3)
Voap oap 0 pulse('vcm+amp' 'vcm-amp' 50u 2u 2u 48u 100u)
Voan oan 0 pulse('vcm-amp' 'vcm+amp' 50u 2u 2u 48u 100u)
Vgp vgp 0 'vgp_hold'
Vgn vgn 0 'vgn_hold'
.endif

Xdut xp xn vgp vgn oap oan vcmref rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss q1 q1b q2 q2b ibias capnet

.control
set num_threads=1

* gain at 1 kHz for codes 0, 16 and 31
foreach code 0 16 31
  if $code = 0
    alterparam b4=0
  end
  if $code = 16
    alterparam b4=1
  end
  if $code = 31
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset
  ac lin 1 1k 1k
  let gain = mag(v(oap)-v(oan))/mag(v(xp)-v(xn))
  echo "gain_code_$code = $&gain"
end

* high-pass corner with no voltage across the pseudo-resistors
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
ac dec 10 1m 100
let gain = mag(v(oap)-v(oan))/mag(v(xp)-v(xn))
meas ac gain_mid find gain at=100
let level = gain_mid/sqrt(2)
meas ac corner_zero_volt when gain=level cross=1
echo "highpass_corner_0v = $&corner_zero_volt"

* virtual grounds against the outputs with the gate current and the switch leakage
alterparam mode=1
reset
op
let gate_current = @igp[dc]
let drop_p = v(vgp) - v(oan)
let drop_n = v(vgn) - v(oap)
let block_current = -i(vdd) - 1u
echo "gate_current = $&gate_current"
echo "vgp_minus_oan = $&drop_p"
echo "vgn_minus_oap = $&drop_n"
echo "block_current = $&block_current"
set hold_p = $&v(vgp)
set hold_n = $&v(vgn)
set drop_volt = $&drop_p
let pair_p = @n.xdut.xmprpb1.nsg13_lv_pmos[ids]
let pair_n = @n.xdut.xmprnb1.nsg13_lv_pmos[ids]
set pair_p_static = $&pair_p
set pair_n_static = $&pair_n
set level_now = $&v(oan)

* string current and incremental resistance from vgp to oan
alterparam mode=2
reset
dc vgp -0.32 0.32 2m
let current = -i(vgp)
* Invert the conductance at each reading, because the sweep can hold the current flat between two points.
let ginc = deriv(current)
let across = v(vgp) - v(oan)
foreach volt -0.3 -0.1 0 0.1 0.3
  meas dc string_current find current when across=$volt
  meas dc string_ginc find ginc when across=$volt
  let string_rinc = 1/string_ginc
  echo "string_current_$volt = $&string_current"
  echo "string_rinc_$volt = $&string_rinc"
end
meas dc string_ginc_drop find ginc when across=$drop_volt
let string_rinc_drop = 1/string_ginc_drop
echo "string_rinc_at_drop = $&string_rinc_drop"
set rdrop = $&string_rinc_drop

* square wave of +-0.25 V on the outputs
* The virtual grounds are held at their test 1 level. The change in the current
* of the string's last unit, through its incremental resistance, is the DC shift
* that a floating virtual ground would take, without a 70 ms settling run. The
* current is read in the device, because the held source's average also carries
* the integration error of the feedback capacitors' edge currents.
alterparam mode=3
alterparam vgp_hold=$hold_p
alterparam vgn_hold=$hold_n
reset
save @n.xdut.xmprpb1.nsg13_lv_pmos[ids] @n.xdut.xmprnb1.nsg13_lv_pmos[ids] xdut.holdp xdut.holdn
tran 0.2u 20m 0 1u
meas tran pair_p_square avg @n.xdut.xmprpb1.nsg13_lv_pmos[ids] from=16m to=20m
meas tran pair_n_square avg @n.xdut.xmprnb1.nsg13_lv_pmos[ids] from=16m to=20m
meas tran hold_p_avg avg v(xdut.holdp) from=16m to=20m
meas tran hold_n_avg avg v(xdut.holdn) from=16m to=20m
meas tran hold_max max v(xdut.holdp) from=16m to=20m
meas tran hold_min min v(xdut.holdp) from=16m to=20m
let shift_p = (pair_p_square - $pair_p_static)*$rdrop
let shift_n = (pair_n_square - $pair_n_static)*$rdrop
let hold_p_offset = hold_p_avg - $level_now
let hold_n_offset = hold_n_avg - $level_now
let hold_ripple = hold_max - hold_min
echo "vgp_shift_square = $&shift_p"
echo "vgn_shift_square = $&shift_n"
echo "holdp_offset_square = $&hold_p_offset"
echo "holdn_offset_square = $&hold_n_offset"
echo "hold_ripple_square = $&hold_ripple"
.endc
.end
