* Cliset substrate bounce runs

* substrate drive through 50 ohm, quiet or bouncing
vbounce bounce 0 pulse({-bounce/2} {bounce/2} {bounce_delay} 20n 20n 480n 1u)
rbounce bounce vss 50

.control
* Read a quiet run behind +20 mV electrodes
* Chopping starts at 0.6 ms. The shift is a difference of runs that settle alike, so
* five periods from 1.6 ms are read, before the electrodes have settled.
alterparam offset=20m
alterparam rsource=51k
alterparam csource=47n
reset
tran 0.25u 2.1m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_quiet avg vdiff from=1.6m to=2.1m

* Bounce 400 mVpp at 1 MHz from the start, at two phases against clk
alterparam bounce=0.4
reset
tran 0.25u 2.1m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_early avg vdiff from=1.6m to=2.1m

alterparam bounce_delay=250n
reset
tran 0.25u 2.1m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_late avg vdiff from=1.6m to=2.1m

.endc
