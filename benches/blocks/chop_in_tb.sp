chop_in block testbench

.include corner.sp
.include ../../cells/chop_in.spice
.param bounce=0 phase1=1 phase2=0 reset=0

* supplies and gate drive, referred to vss
Vss vss 0 {-bounce}
Vdd vdd vss {vsup}
Vp1 p1 vss {vsup*phase1}
Vp1b p1b vss {vsup*(1-phase1)}
Vp2 p2 vss {vsup*phase2}
Vp2b p2b vss {vsup*(1-phase2)}
Vrs rs vss {vsup*reset}

* clean signal side with 1 mV across each switch
Vagnd agnd 0 0.2
Vinp inp 0 0.2
Vinn inn 0 0.2
Vxp xp 0 0.199
Vxn xn 0 0.201
Xdut inp inn xp xn agnd p1 p1b p2 p2b rs vdd vss chop_in

* second copy for charge injection into Cin
Vsource source 0 0.2
Rinp source inp2 1k
Rinn source inn2 1k
Vground ground 0 0.45
Cxp xp2 ground 20p
Cxn xn2 ground 20p
Vq1 q1 vss pulse({vsup} 0 1u 20n 20n 10u 20u)
Vq1b q1b vss pulse(0 {vsup} 1u 20n 20n 10u 20u)
Xinject inp2 inn2 xp2 xn2 agnd q1 q1b vss vdd vss vss vss chop_in

.control
set num_threads=1

* on-resistance with clean and bounced supplies
foreach shift 0 0.16
  alterparam bounce=$shift
  alterparam phase1=1
  alterparam phase2=0
  reset
  op
  echo "bounce $shift V"
  let r1 = 1m/i(vxp)
  let r2 = -1m/i(vxn)
  echo "ron_inp_xp = $&r1"
  echo "ron_inn_xn = $&r2"
  alterparam phase1=0
  alterparam phase2=1
  reset
  op
  let r3 = -1m/i(vxn)
  let r4 = 1m/i(vxp)
  echo "ron_inp_xn = $&r3"
  echo "ron_inn_xp = $&r4"
end

* reset switch
alterparam bounce=0
alterparam phase2=0
alterparam reset=1
reset
op
let r5 = 1m/i(vxp)
echo "ron_reset = $&r5"

* charge injected when phase 1 opens
alterparam reset=0
reset
tran 2n 2u
meas tran vp_before find v(xp2) at=0.95u
meas tran vn_before find v(xn2) at=0.95u
meas tran vp_after find v(xp2) at=1.8u
meas tran vn_after find v(xn2) at=1.8u
let qp = 20p*(vp_after-vp_before)
let qn = 20p*(vn_after-vn_before)
let qdiff = qp-qn
echo "charge_xp = $&qp"
echo "charge_xn = $&qn"
echo "charge_mismatch = $&qdiff"
.endc
.end
