* Cliset substrate bounce runs

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
* Drive the substrate through 50 ohm in every run, behind +20 mV electrodes
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
alterparam drive=1
reset
tran 0.25u 2.6m 0 1u
meas tran out_quiet avg v(outp,outn) from=2.1m to=2.6m

* Bounce 400 mVpp at 1 MHz from the start, at two phases against clk
alterparam bounce=0.4
reset
tran 0.25u 2.6m 0 1u
meas tran out_early avg v(outp,outn) from=2.1m to=2.6m

alterparam bounce_delay=250n
reset
tran 0.25u 2.6m 0 1u
meas tran out_late avg v(outp,outn) from=2.1m to=2.6m

print out_quiet out_early out_late
.endc
