Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was kept.

Input pair gate leakage
-----------------------

With the input pair at 5 x 20/2 um per side, the kit model gives about 19 pA of gate current per side at tt (9 pA at ss_cold, 47 pA at ff_hot), from the core block testbench (benches/blocks/core_tb.sp) at each corner. Through a bias resistance of 1 Tohm the gates rose about 0.33 V above the output common mode and starved the tail. A bias resistance of a few Gohm holds the high-pass corner near 50 Hz and keeps this shift to tens of mV. The function bench prints where vgp and vgn settle (vgp_v, vgn_v). At ff_hot, the only corner where it has run to its end (the CI run of commit 73089b2), both settle at 0.3446 V against an output common mode of 0.3444 V.

Well diode leakage of dantenna
------------------------------

The kit's dantenna model leaks 40 to 70 pA at 27 C whatever its size (a scratch run of one dantenna at 0.45 V for 1 x 1, 2 x 2 and 3 x 4 um, not kept), because its soft-breakdown term (nbv = 48.9) does not scale with area. On the pseudo-resistor wells this current flowed through the Gohm chain and pulled vgp and vgn to 0.07 V. Every n-well junction estimate is now the kit's isolbox with its inner p-well tied to the well, so only the well-to-substrate junction (ddnwpsub) acts, with its own area and perimeter leakage.

Parasitic capacitors in the cells
---------------------------------

signoff resolves the kit's device subcircuits by name and does not know cparasitic, so a cell that used it could not be simulated. Wire loads and MIM bottom-plate estimates are written as plain capacitors through the cap_cpara symbol.

Blanking timer
--------------

With the blanking timer's current-starved Schmitt trigger, ngspice stopped with 'timestep too small' at a clkd edge in most whole-amplifier runs, and the timer alone with its bias diode stopped after about 2 ms. The nodes inside the starved stack float between edges (they were seen 10 mV above vdd), and the regeneration starts from there. The Schmitt stacks are now long-channel devices (0.15/2 um) tied to the rails, which limits the crossover current without a starving source, and two minimum inverters buffer the Schmitt node from the logic input. The new trip points shortened the delay after a rising clk edge to 6.0 us (fall 10.0 us), in run Y3 below, so the charge mirror was cut to 0.6 of the discharge one.

Delay cells in the non-overlap loop
-----------------------------------

The chopper logic alone, with ideal clocks, stopped with 'timestep too small' at clock edges while its non-overlap loops used sg13g2_dlygate4sd3_1 (L = 500 nm inside). With sg13g2_dlygate4sd2_1 or sd1 the same logic ran 3 ms cleanly. The loops now use six sd2 cells on each side. The gap has not been measured again with them.

Solver settings for the whole amplifier
---------------------------------------

Even with the two fixes above, the whole amplifier stops with 'timestep too small' at clock edges under ngspice's default trapezoidal settings, at times between 0.1 and 2.8 ms. More than forty variants of tolerance, step limit, shunt conductance, shunt capacitance, solver and integration order were tried on a 3 ms run at tt, with and without the n-well diodes. Only backward Euler with a tight tolerance (method=gear maxord=1 reltol=1e-4) ran the whole 3 ms, in run Y3, a scratch run of the supply-current bench's circuit at tt that was not kept (120,735 time points, 1,053 s, so about 6 minutes for each simulated millisecond). The same setting stopped the function bench at tt after 0.46 ms in the local sign-off run, so it is no cure either. The cause inside the kit's models was not found.

The benches of the function, noise, stability and supply-current rows use these robust settings, and the function bench tries a second, slower setting (chgtol=1e-16 abstol=1e-13 trtol=1 with a 0.25 us step limit) when the first stops. In the CI run of commit 73089b2 the second setting ran the function bench through at ff_hot (gain 19.917 V/V, output common-mode shift 6.53 mV, chopped input resistance 2.67 Mohm, so 19.19 V/V behind the electrode model), and stopped again at tt. The benches whose rows need many long runs (trimmed gain at 12 points, 20 mismatch samples, substrate, supply step and start-up) use the fast default settings, because the robust ones would take several CPU-hours each. With the fast settings those runs usually stop at a clock edge, so their rows stay open.

Phase-one operating point
-------------------------

The noise and stability benches hold the logic in phase 1 by stopping the clock low after 0.8 ms of chopping and passing every node voltage at 1.0 ms to the operating point as a nodeset. The logic does settle in phase 1 there (p1 and q1 high, rs low). In that operating point, taken from the noise bench at tt in the local sign-off run and probed with an AC run of the same deck, the OTA shows almost no gain at 10 kHz: 0.41 V across the input capacitors gives 7.9 mV between vgp and vgn and 4.7 mV between oap and oan. The input-referred noise it gives (61,950 nV/rtHz at tt) is therefore not a noise figure of the design. The middle nodes of the pseudo-resistors sit 64 mV below both of their ends (0.380 V against 0.444 V), so both devices of each pair are forward-biased by their own leakage. Whether this, or a bias of the OTA that differs from the block bench, removes the gain has not been found yet.

Pseudo-resistor wells on dantenna
---------------------------------

See the entry on dantenna above. A scratch DC sweep of the pseudo-resistor chain (not kept) gave about 3.0 to 3.5 Gohm at 0 to 0.3 V across it with the leaky diodes in place, which would put the high-pass corner near 50 Hz. It has not been measured again with the isolbox well estimate.
