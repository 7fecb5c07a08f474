* Cliset top with a study core for the n-well tie comparison

.subckt cliset_study inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0

* logic with event-driven flops, and blanking timer
xlogic clk rst_n trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss chopgen_event
xblank clk pass_rise pass_fall passb_rise passb_fall ibias vdd vss blank

* signal path
xamp inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss amplifier_study

.ends cliset_study

.subckt amplifier_study inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall ibias vdd vss
xpath inp inn outp outn agnd p1 p1b p2 p2b q1 q1b q2 q2b rs rsb
+ tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 pass_rise pass_fall passb_rise passb_fall vgp vgn oap oan vcmref vdd vss ibias signal_path
xcore vgp vgn oap oan vcmref ibias vdd vss core_study
.ends amplifier_study

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_study
