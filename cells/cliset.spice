* Cliset amplifier top level

.subckt cliset inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0

* signal path
xamp inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss amplifier

* blanking timer
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank

* logic, placed last so that a mismatch seed draws the same values for the
* analog cells whichever view of chopgen is simulated
xlogic clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen

.ends cliset

.subckt cliset_event inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0

* signal path
xamp inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss amplifier

* blanking timer
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank

* logic with event-driven flops, placed last as in cliset
xlogic clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen_event

.ends cliset_event

.subckt amplifier inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss
xpath inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall vgp vgn oap oan vcmref vdd vss ibias signal_path
xcore vgp vgn oap oan vcmref ibias vdd vss core
.ends amplifier

.subckt signal_path inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall vgp vgn oap oan vcmref vdd vss ibias

* choppers and capacitors
xchopin inp inn xp xn agnd p1 p1b p2 p2b rs vdd vss chop_in
xcaps xp xn vgp vgn oap oan vcmref rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss q1 q1b q2 q2b ibias capnet
xchopout oap oan outp outn q1 q1b q2 q2b pass_rise pass_fall passb_rise passb_fall vdd vss chop_out

* wire loads
* Switch drive lines run the length of the input capacitors, about 200 um of Metal2 each.
* Plain capacitors, because signoff resolves only the kit's device subcircuits and not cparasitic.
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
cwxp xp vss 15f
cwxn xn vss 15f
cwvgp vgp vss 5f
cwvgn vgn vss 5f
cwoap oap vss 20f
cwoan oan vss 20f
cwvcm vcmref vss 20f
cwoutp outp vss 20f
cwoutn outn vss 20f

.ends signal_path
