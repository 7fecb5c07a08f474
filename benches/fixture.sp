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
