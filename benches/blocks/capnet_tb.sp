capnet block testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../build/cells/capnet.spice
.temp 27
.param vsup=1.2 b4=1 b3=0 b2=0 b1=0 b0=0

* supplies and switch levels
Vss vss 0 0
Vdd vdd vss {vsup}
Vrs rs vss 0
Vrsb rsb vss {vsup}
Vtr4 tr4 vss {vsup*b4}
Vtr3 tr3 vss {vsup*b3}
Vtr2 tr2 vss {vsup*b2}
Vtr1 tr1 vss {vsup*b1}
Vtr0 tr0 vss {vsup*b0}
Vtrb4 trb4 vss {vsup*(1-b4)}
Vtrb3 trb3 vss {vsup*(1-b3)}
Vtrb2 trb2 vss {vsup*(1-b2)}
Vtrb1 trb1 vss {vsup*(1-b1)}
Vtrb0 trb0 vss {vsup*(1-b0)}

* common-mode reference through 300 kohm
Vref reference 0 0.45
Rref reference vcmref 300k

* differential input around agnd
Vxp xp 0 dc 0.2 ac 0.5
Vxn xn 0 dc 0.2 ac 0.5 180

* ideal OTA stand-in, gain 1e5 above 1 mHz
* The DC path is cut so that the pseudo-resistors alone set vgp and vgn, as in the amplifier.
Esense sense 0 vgp vgn 1
Csense sense cut 1
Rsense cut 0 1k
Eop oap 0 vol='0.45 + 0.5e5*v(cut)'
Eon oan 0 vol='0.45 - 0.5e5*v(cut)'
Xdut xp xn vgp vgn oap oan vcmref rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss capnet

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
    alterparam b4=1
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

* DC level the pseudo-resistors leave on the virtual grounds
op
let shift = v(oan)-v(vgp)
echo "vgp_dc = $&v(vgp)"
echo "pseudo_drop = $&shift"
.endc
.end
