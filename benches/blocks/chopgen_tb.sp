chopgen block testbench

.include corner.sp
.include sg13g2_stdcell.spice
.include ../../chopgen/chopgen.spice

* A flop latch node holds about 1 fC, below the default chgtol, and with the
* default tolerances held latches flipped on quiet clock ramps. Keep chgtol,
* abstol and trtol low.
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13 trtol=1

* supply and clocks
Vdd vdd 0 {vsup}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vsup} 50u 20n 20n {50u-20n} 100u)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 75u 0 {75u+20n} {vsup})
Rrst rst_src rst_n 1k

* trim code 10110
Rtrim4 trim4 vdd 1k
Rtrim3 trim3 vss 1k
Rtrim2 trim2 vdd 1k
Rtrim1 trim1 vdd 1k
Rtrim0 trim0 vss 1k

Xdut clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen

* switch gate loads
Cp1 p1 vss 20f
Cp1b p1b vss 20f
Cp2 p2 vss 20f
Cp2b p2b vss 20f
Cq1 q1 vss 20f
Cq1b q1b vss 20f
Cq2 q2 vss 20f
Cq2b q2b vss 20f
Crs rs vss 20f
Crsb rsb vss 20f
Ctr4 tr4 vss 20f
Ctr3 tr3 vss 20f
Ctr2 tr2 vss 20f
Ctr1 tr1 vss 20f
Ctr0 tr0 vss 20f
Ctrb4 trb4 vss 20f
Ctrb3 trb3 vss 20f
Ctrb2 trb2 vss 20f
Ctrb1 trb1 vss 20f
Ctrb0 trb0 vss 20f

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(p1) v(p1b) v(p2) v(p2b) v(q1) v(q1b) v(q2) v(q2b) v(rs) v(rsb)
+ v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(trb4) v(trb3) v(trb2) v(trb1) v(trb0) i(Vdd)
echo "chopgen_tb: transient to 850 us"
tran 50n 850u

let failures = 0
let missing = 0
meas tran supply find v(vdd) at=1u
let half = supply / 2
let low = supply / 10
let high = supply * 0.9

* Reset and settling
echo "chopgen_tb: checking reset and settling"
let t_release = -1
let t_rs_fall = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_rs_fall when v(rs)=$&half fall=1
if t_release < 0 or t_rs_fall < 0
  let missing = missing + 1
end
let rs_hold_periods = (t_rs_fall - t_release) / 100u
let hold_end = t_rs_fall - 1u
meas tran rs_hold_min min v(rs) from=1u to=$&hold_end
meas tran rsb_hold_max max v(rsb) from=1u to=$&hold_end
meas tran p1_hold_max max v(p1) from=1u to=$&hold_end
meas tran p2_hold_max max v(p2) from=1u to=$&hold_end
meas tran q1_hold_max max v(q1) from=1u to=$&hold_end
meas tran q2_hold_max max v(q2) from=1u to=$&hold_end
meas tran p1b_hold_min min v(p1b) from=1u to=$&hold_end
meas tran p2b_hold_min min v(p2b) from=1u to=$&hold_end
let hold_low_max = vecmax(p1_hold_max) + 0
foreach level $&p2_hold_max $&q1_hold_max $&q2_hold_max $&rsb_hold_max
  if $level > hold_low_max
    let hold_low_max = $level
  end
end
let hold_high_min = rs_hold_min
foreach level $&p1b_hold_min $&p2b_hold_min
  if $level < hold_high_min
    let hold_high_min = $level
  end
end
if rs_hold_periods < 4 or rs_hold_periods > 5
  let failures = failures + 1
  echo "chopgen_tb: FAIL rs held for $&rs_hold_periods periods"
end
if hold_low_max > low or hold_high_min < high
  let failures = failures + 1
  echo "chopgen_tb: FAIL outputs not held in reset"
end
let run_begin = t_rs_fall + 1u
meas tran rs_run_max max v(rs) from=$&run_begin to=850u
if rs_run_max > low
  let failures = failures + 1
  echo "chopgen_tb: FAIL rs rose again while chopping"
end

* First phase
echo "chopgen_tb: checking the first phase"
let t_start = -1
let t_p1_start = -1
let t_p2_start = -1
meas tran t_start when v(clk)=$&half fall=1 td=$&t_rs_fall
meas tran t_p1_start when v(p1)=$&half rise=1
meas tran t_p2_start when v(p2)=$&half rise=1
if t_start < 0 or t_p1_start < 0 or t_p2_start < 0
  let missing = missing + 1
end
let first_phase = 1
meas tran first_phase trig v(clk) val=$&half fall=1 td=$&t_rs_fall targ v(p1) val=$&half rise=1
if first_phase > 1m
  let missing = missing + 1
end
let first_phase_ns = first_phase * 1e9
if first_phase_ns < 0 or first_phase_ns > 5 or t_p2_start < t_p1_start
  let failures = failures + 1
  echo "chopgen_tb: FAIL chopping does not start with p1 at a falling clk edge"
end

* Non-overlap gaps
* Gaps are taken as trig/targ differences because meas rounds absolute times
* to 7 digits (0.1 ns at 700 us). The 10% level is where the NMOS switches
* are already off.
echo "chopgen_tb: measuring non-overlap gaps"
let gap_min = 1
let gap_max = 0
let gap_off_min = 1
let gap_pmos_min = 1
let edge = 1
while edge <= 2
  let window_a = t_start + (edge - 1) * 100u + 25u
  let window_b = window_a + 50u
  let gap_a = 1
  let gap_b = 1
  meas tran gap_a trig v(p1) val=$&half fall=1 td=$&window_a targ v(p2) val=$&half rise=1 td=$&window_a
  meas tran gap_b trig v(p2) val=$&half fall=1 td=$&window_b targ v(p1) val=$&half rise=1 td=$&window_b
  foreach gap $&gap_a $&gap_b
    if $gap > 1m
      let missing = missing + 1
    end
    if $gap < gap_min
      let gap_min = $gap
    end
    if $gap > gap_max
      let gap_max = $gap
    end
  end
  let gap_a = 1
  let gap_b = 1
  meas tran gap_a trig v(p1) val=$&low fall=1 td=$&window_a targ v(p2) val=$&low rise=1 td=$&window_a
  meas tran gap_b trig v(p2) val=$&low fall=1 td=$&window_b targ v(p1) val=$&low rise=1 td=$&window_b
  foreach gap $&gap_a $&gap_b
    if $gap > 1m
      let missing = missing + 1
    end
    if $gap < gap_off_min
      let gap_off_min = $gap
    end
  end
  let gap_a = 1
  let gap_b = 1
  meas tran gap_a trig v(p1b) val=$&half rise=1 td=$&window_a targ v(p2b) val=$&half fall=1 td=$&window_a
  meas tran gap_b trig v(p2b) val=$&half rise=1 td=$&window_b targ v(p1b) val=$&half fall=1 td=$&window_b
  foreach gap $&gap_a $&gap_b
    if $gap > 1m
      let missing = missing + 1
    end
    if $gap < gap_pmos_min
      let gap_pmos_min = $gap
    end
  end
  let edge = edge + 1
end
let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let gap_off_min_ns = gap_off_min * 1e9
let gap_pmos_min_ns = gap_pmos_min * 1e9
if gap_min_ns < 1 or gap_max_ns > 3 or gap_off_min_ns < 0 or gap_pmos_min_ns < 0
  let failures = failures + 1
  echo "chopgen_tb: FAIL non-overlap gap out of 1 to 3 ns"
end

* Output chopper phases
* The q lines switch with the p lines at clk edges, and blanking is left
* to the switches in chop_out, so q1 and q2 must show the same gap.
echo "chopgen_tb: checking the output chopper phases"
let q_gap_min = 1
let q_gap_max = 0
let q_skew_max = 0
let edge = 1
while edge <= 2
  let window_a = t_start + (edge - 1) * 100u + 25u
  let window_b = window_a + 50u
  let gap_a = 1
  let gap_b = 1
  meas tran gap_a trig v(q1) val=$&half fall=1 td=$&window_a targ v(q2) val=$&half rise=1 td=$&window_a
  meas tran gap_b trig v(q2) val=$&half fall=1 td=$&window_b targ v(q1) val=$&half rise=1 td=$&window_b
  foreach gap $&gap_a $&gap_b
    if $gap > 1m
      let missing = missing + 1
    end
    if $gap < q_gap_min
      let q_gap_min = $gap
    end
    if $gap > q_gap_max
      let q_gap_max = $gap
    end
  end
  let skew_a = 1
  let skew_b = 1
  meas tran skew_a trig v(p1) val=$&half fall=1 td=$&window_a targ v(q1) val=$&half fall=1 td=$&window_a
  meas tran skew_b trig v(p2) val=$&half fall=1 td=$&window_b targ v(q2) val=$&half fall=1 td=$&window_b
  foreach skew $&skew_a $&skew_b
    if $skew > 1m
      let missing = missing + 1
    end
    if abs($skew) > q_skew_max
      let q_skew_max = abs($skew)
    end
  end
  let edge = edge + 1
end
let q_gap_min_ns = q_gap_min * 1e9
let q_gap_max_ns = q_gap_max * 1e9
let q_skew_max_ns = q_skew_max * 1e9
if q_gap_min_ns < 1 or q_gap_max_ns > 3 or q_skew_max_ns > 0.5
  let failures = failures + 1
  echo "chopgen_tb: FAIL q1 and q2 do not follow p1 and p2 with the gap"
end
meas tran q1b_on_q1 find v(q1b) at=640u
meas tran q2b_on_q2 find v(q2b) at=690u
if q1b_on_q1 > low or q2b_on_q2 > low
  let failures = failures + 1
  echo "chopgen_tb: FAIL q1b or q2b not complementary"
end

* Trim buffers
echo "chopgen_tb: checking trim levels"
let trim_high_min = supply
let trim_low_max = 0
foreach node tr4 tr2 tr1 trb3 trb0
  meas tran level find v($node) at=800u
  if level < trim_high_min
    let trim_high_min = level
  end
end
foreach node tr3 tr0 trb4 trb2 trb1
  meas tran level find v($node) at=800u
  if level > trim_low_max
    let trim_low_max = level
  end
end
if trim_high_min < high or trim_low_max > low
  let failures = failures + 1
  echo "chopgen_tb: FAIL tr or trb levels"
end

* Supply current over one chopping period
meas tran idd_avg avg i(Vdd) from=700u to=800u
let idd_na = -idd_avg * 1e9

let failures = failures + missing
echo "rs_hold_periods = $&rs_hold_periods"
echo "rs_run_max_v = $&rs_run_max"
echo "first_phase_ns = $&first_phase_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_off_min_ns = $&gap_off_min_ns"
echo "gap_pmos_min_ns = $&gap_pmos_min_ns"
echo "q_gap_min_ns = $&q_gap_min_ns"
echo "q_gap_max_ns = $&q_gap_max_ns"
echo "q_skew_max_ns = $&q_skew_max_ns"
echo "trim_high_min_v = $&trim_high_min"
echo "trim_low_max_v = $&trim_low_max"
echo "idd_na = $&idd_na"
echo "missing = $&missing"
echo "failures = $&failures"
quit
.endc

.end
