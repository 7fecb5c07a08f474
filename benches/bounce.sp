* Cliset substrate bounce source

* substrate drive through 50 ohm, quiet or bouncing
* The square wave starts from its mean at bounce_start plus bounce_delay and repeats every 1 us.
* Its corners are breakpoints, so the quiet run keeps bounce_start past its end.
vbounce bounce 0 pwl(0 0 {bounce_start+bounce_delay} 0 {bounce_start+bounce_delay+10n} {bounce/2}
+ {bounce_start+bounce_delay+490n} {bounce/2} {bounce_start+bounce_delay+510n} {-bounce/2}
+ {bounce_start+bounce_delay+990n} {-bounce/2} {bounce_start+bounce_delay+1010n} {bounce/2})
+ r={bounce_start+bounce_delay+10n}
rbounce bounce vss 50
