* Cliset bench fixture

* bench settings
* Decks change these with alterparam, then reset.
.param code=16 signal=0 offset=0 rsource=1k csource=1e-18
.param ramp=0 stepped=0 step_time=1 bounce=0 bounce_start=1 bounce_delay=0 agnd_level=0.2
.param turn=1 signal_after=0

* supplies and substrate
* The start-up ramp takes 10 us, and a supply step of 100 mV goes toward the middle of the range.
vsupply vdd vss pwl(0 {vdd*(1-ramp)} 10u {vdd} {step_time} {vdd} {step_time+20n} {vdd+stepped*(vdd<=1.2 ? 0.1 : -0.1)})
rsub vss 0 200
ibias vdd ibias dc 1u

* clean analog ground
vagnd agnd_source 0 dc {agnd_level}
ragnd agnd_source agnd 100

* clock, reset and trim from the logic domain
vclk clk_source vss pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclk clk_source clk 1k

* time points at the logic's switching, on nodes that nothing else touches
* The kit's MOS model has no voltage limiting, so a time step that spans a
* switching cascade can end in NaN, and ngspice retries from that NaN (design
* notes, solver settings). Ten points hold the step under 0.5 ns from 6 to
* 26 ns into each clk edge and into the release of rst_n, where the receiver
* and the flops switch. Nothing switches fast between the edges, so no other
* time points are needed.
vmark0 mark0 0 pulse(0 1m {50u+6n} 0.5n 0.5n 0.5n 50u)
rmark0 mark0 0 1k
vmark1 mark1 0 pulse(0 1m {50u+8n} 0.5n 0.5n 0.5n 50u)
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1m {50u+10n} 0.5n 0.5n 0.5n 50u)
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1m {50u+12n} 0.5n 0.5n 0.5n 50u)
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1m {50u+14n} 0.5n 0.5n 0.5n 50u)
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1m {50u+16n} 0.5n 0.5n 0.5n 50u)
rmark5 mark5 0 1k
vmark6 mark6 0 pulse(0 1m {50u+18n} 0.5n 0.5n 0.5n 50u)
rmark6 mark6 0 1k
vmark7 mark7 0 pulse(0 1m {50u+20n} 0.5n 0.5n 0.5n 50u)
rmark7 mark7 0 1k
vmark8 mark8 0 pulse(0 1m {50u+22n} 0.5n 0.5n 0.5n 50u)
rmark8 mark8 0 1k
vmark9 mark9 0 pulse(0 1m {50u+24n} 0.5n 0.5n 0.5n 50u)
rmark9 mark9 0 1k
vrelease0 release0 0 pulse(0 1m {75u+6n} 0.5n 0.5n 0.5n 1)
rrelease0 release0 0 1k
vrelease1 release1 0 pulse(0 1m {75u+8n} 0.5n 0.5n 0.5n 1)
rrelease1 release1 0 1k
vrelease2 release2 0 pulse(0 1m {75u+10n} 0.5n 0.5n 0.5n 1)
rrelease2 release2 0 1k
vrelease3 release3 0 pulse(0 1m {75u+12n} 0.5n 0.5n 0.5n 1)
rrelease3 release3 0 1k
vrelease4 release4 0 pulse(0 1m {75u+14n} 0.5n 0.5n 0.5n 1)
rrelease4 release4 0 1k
vrelease5 release5 0 pulse(0 1m {75u+16n} 0.5n 0.5n 0.5n 1)
rrelease5 release5 0 1k
vrelease6 release6 0 pulse(0 1m {75u+18n} 0.5n 0.5n 0.5n 1)
rrelease6 release6 0 1k
vrelease7 release7 0 pulse(0 1m {75u+20n} 0.5n 0.5n 0.5n 1)
rrelease7 release7 0 1k
vrelease8 release8 0 pulse(0 1m {75u+22n} 0.5n 0.5n 0.5n 1)
rrelease8 release8 0 1k
vrelease9 release9 0 pulse(0 1m {75u+24n} 0.5n 0.5n 0.5n 1)
rrelease9 release9 0 1k

vreset reset_source vss pwl(0 0 75u 0 75.02u {vdd})
rreset reset_source rst_n 1k
vtrim4 trim4_source vss dc {vdd*floor(code/16)}
vtrim3 trim3_source vss dc {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source vss dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source vss dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source vss dc {vdd*(code-2*floor(code/2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* electrodes or tester, offset split across the inputs
* The signal turns to signal_after at the time turn, which lies past the run unless a deck sets it.
vsignalp sourcep 0 pwl(0 {agnd_level+(offset+signal)/2} {turn} {agnd_level+(offset+signal)/2} {turn+20n} {agnd_level+(offset+signal_after)/2})
vsignaln sourcen 0 pwl(0 {agnd_level-(offset+signal)/2} {turn} {agnd_level-(offset+signal)/2} {turn+20n} {agnd_level-(offset+signal_after)/2})
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
csourcep sourcep inp {csource}
csourcen sourcen inn {csource}

* next stage
cloadp outp vss 2p
cloadn outn vss 2p
