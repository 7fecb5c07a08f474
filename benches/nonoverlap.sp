* Cliset non-overlap gap of the chopper phases
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/edges_flops.sp

* logic with the output chopper and its timer as the q lines' load
xlogic clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank
xchopout oap oan outp outn q1 q1b q2 q2b pass_rise pass_fall passb_rise passb_fall vdd vss chop_out

* bias diode as in the OTA, fed by the fixture's 1 uA
xmbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* OTA outputs 0.1 V apart around the output common mode
vop oap_source vss dc 0.5
rop oap_source oap 10k
von oan_source vss dc 0.4
ron oan_source oan 10k

* wire loads as in the top level
cwp1 p1 vss 20f
cwp1b p1b vss 20f
cwp2 p2 vss 20f
cwp2b p2b vss 20f
cwq1 q1 vss 20f
cwq1b q1b vss 20f
cwq2 q2 vss 20f
cwq2b q2b vss 20f
cwpassr pass_rise vss 20f
cwpassf pass_fall vss 20f
cwpassbr passb_rise vss 20f
cwpassbf passb_fall vss 20f
cwrs rs vss 30f
cwrsb rsb vss 30f

.control
* Chopping starts at the first falling clk edge after rs falls, about 0.6 ms
tran 0.25u 0.76m 0 1u
rusage trantime
let supply_v = v(vdd) - v(vss)
meas tran supply find supply_v at=700u
let half = supply / 2
let p1_v = v(p1) - v(vss)
let p2_v = v(p2) - v(vss)
let q1_v = v(q1) - v(vss)
let q2_v = v(q2) - v(vss)

* Measure each gap at half supply, after the clk edges at 650 and 700 us
* Gaps are differences of two crossings because meas rounds absolute times
* to 0.1 ns this late in the run.
echo "nonoverlap: measuring p and q gaps at the edges at 650 and 700 us"
meas tran p_gap_rise trig p1_v val=$&half fall=1 td=645u targ p2_v val=$&half rise=1 td=645u
meas tran p_gap_fall trig p2_v val=$&half fall=1 td=695u targ p1_v val=$&half rise=1 td=695u
meas tran q_gap_rise trig q1_v val=$&half fall=1 td=645u targ q2_v val=$&half rise=1 td=645u
meas tran q_gap_fall trig q2_v val=$&half fall=1 td=695u targ q1_v val=$&half rise=1 td=695u
let p_gap_rise_ns = p_gap_rise * 1e9
let p_gap_fall_ns = p_gap_fall * 1e9
let q_gap_rise_ns = q_gap_rise * 1e9
let q_gap_fall_ns = q_gap_fall * 1e9
print p_gap_rise_ns p_gap_fall_ns q_gap_rise_ns q_gap_fall_ns
echo "gap_ns = $&p_gap_rise_ns"
echo "gap_ns = $&p_gap_fall_ns"
echo "gap_ns = $&q_gap_rise_ns"
echo "gap_ns = $&q_gap_fall_ns"

* Report the run time for the bench cost table
rusage totalcputime
.endc
.end
