* Cliset time points for the logic on transistors

* time points at the logic's switching, on nodes that nothing else touches
* The kit's MOS model has no voltage limiting, so a time step that spans a
* switching cascade can end in NaN, and ngspice retries from that NaN (design
* notes, solver settings). Ten points hold the step under 0.5 ns from 6 to
* 26 ns into each clk edge and into the release of rst_n, where the receiver
* and the flops switch.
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

