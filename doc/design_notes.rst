Design notes
============

Each entry is a failure met while building the amplifier, with its cause and the fix that was kept. Entries whose cause is still open say so.

Input pair gate leakage
-----------------------

With the input pair at 5 x 20/2 um per side, the kit model gives about 19 pA of gate current per side at tt (9 pA at ss_cold, 47 pA at ff_hot), from the core block testbench (benches/blocks/core_tb.sp) at each corner. Through a bias resistance of 1 Tohm the gates rise about 0.33 V above the output common mode and starve the tail. The entry on pseudo-resistors below says why the present pseudo-resistors cannot carry this current.

N-well junction estimates
------------------------

The first cut estimated each n-well junction with the kit's dantenna and then with its isolbox. dantenna leaks 40 to 70 pA at 27 C whatever its size, and in the whole-amplifier runs ngspice named an isolbox diode after 'trouble with' under every solver setting tried. Every well is now a linear capacitor to vss from the kit's ddnwpsub junction data (area 70.13 aF/um2, mj 0.3874, vj 0.3357 V; perimeter 471.3 aF/um, mjsw 0.284, php 0.637 V) at the well's bias: 1.2 V for wells on vdd, 0.85 V for the input pair's well and 0.45 V for the pseudo-resistor wells. Magic extracts a well the same way, so the drawn core will match. The real junction's leakage is therefore not in the whole-amplifier runs.

Parasitic capacitors in the cells
---------------------------------

signoff resolves the kit's device subcircuits by name and does not know cparasitic, so a cell that used it could not be simulated. Wire loads and MIM bottom-plate estimates are written as plain capacitors through the cap_cpara symbol.

Blanking timer
--------------

With the first cut's current-starved Schmitt trigger, ngspice stopped at the timer's threshold crossings. The timer now has no regenerative stage. C1 (about 1.07 pF) is charged and discharged from rail to rail by unit mirrors of one finger width (2 um PMOS and 1 um NMOS at L 4 and 8 um), fed by a 2.4/125 um NMOS on ibias and a sink diode of its own, so no switching node touches the OTA's bias gate. A ramp inverter of 4 um channels, with the PMOS four times wider, trips near half the supply, so both edges lag by about C1 times half the supply over the current. The first sizes with narrow mirror devices gave 4.1 to 10.9 us over five corners because the narrow-width threshold shift differs between corners. The block testbench (benches/blocks/blank_tb.sp) now gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising edge (us)
     - Falling edge (us)
     - Current (uA)
   * - tt, 1.2 V, 27 C
     - 10.2
     - 10.0
     - 0.18
   * - ss, 1.08 V, 0 C, wcs
     - 8.3
     - 8.7
     - 0.17
   * - ff, 1.32 V, 70 C, bcs
     - 12.2
     - 10.8
     - 0.27
   * - ss, 1.32 V, 0 C, wcs
     - 10.1
     - 9.6
     - 0.20
   * - ff, 1.08 V, 70 C, bcs
     - 9.9
     - 9.9
     - 0.18

Delay cells in the non-overlap loop
-----------------------------------

The chopper logic alone, with ideal clocks, stopped with 'timestep too small' at clock edges while its non-overlap loops used sg13g2_dlygate4sd3_1 (L = 500 nm inside). With sg13g2_dlygate4sd2_1 or sd1 the same logic ran 3 ms cleanly. The loops now use six sd2 cells on each side. The gap has not been measured again with them.

Solver settings for the whole amplifier
---------------------------------------

Every bench uses ngspice's default trapezoidal method, with a 1 us step limit, and no bench retries with other settings. With the wells as linear capacitors and the new timer, the 1 ms supply-current run at tt went through in some arrangements and stopped in others, still at a clock edge or a timer crossing with 'trouble with node vdd'. A scratch bisection (not kept) found these facts.

- The chopper logic alone (chopgen with its clock through 1 kohm and vss through 200 ohm) stops at ss_cold at 100.006 us, 6 ns into the first falling clock edge after reset. It stops at the same time under backward Euler and second-order gear, with reltol from 1e-4 to 1e-2, larger abstol and vntol, gmin, rshunt, cshunt, itl4, either sparse solver, and step limits from 1 us down to 50 ns.
- It runs through at tt, at ss with 27 C, at ss with 1.2 V, with 5 ns clock edges, or with vss tied straight to ground. Removing any one cell of chopgen also lets it run through, so no single cell is the cause.
- Internal stack nodes of the kit's flops and gates are pumped 0.3 to 0.37 V beyond the rails by gate coupling at clock edges.
- The same stop at tt was met at the timer's crossing, and moved or vanished when the timer's output stage or wire loads changed.

A run of the logic alone under a debugger, with a breakpoint in the kit's compiled PSP model, showed the mechanism. At a clock edge ngspice's trial step grows from 2 to 4 to 8 ns, or after a lost breakpoint jumps to a tenth of the step limit, and one step then spans the whole switching cascade from clk through clk_n and clk_buf into the flops' internal clock nodes and stack nodes. The kit's PSP model has no voltage limiting, so Newton's method moves these few-femtofarad nodes by volts, then kilovolts, and after about 23 iterations the solution is NaN. Every retry starts from that NaN, so no smaller step or solver option recovers, which is why they all stopped at the same time. Node vdd is named only because it is the first node that the convergence test reads. Switching off the model's junction, gate-current, GIDL and impact-ionisation terms one at a time (in copies of the model cards, for the diagnosis only) changed nothing. A clock written as a piecewise-linear source with a vertex every 1 to 4 ns along each edge let some of these runs through and not others, and the blanking timer's crossing, which has no breakpoint, failed the same way. It was not kept.

ngspice's OSDI interface evaluates the model at the last Newton iterate, with no predictor, so a step that fails from NaN cannot recover at any smaller size. No change to the circuit or to an estimate removes the hazard, because every kit gate switches within a few picoseconds once its input crosses. What can be controlled is the step at the moments when a cascade switches, and these moments are known: the receiver and the flops switch 6 to 26 ns into each clk edge, and clkd crosses 8.3 to 12.2 us after each edge over the corners. The shared bench fixture therefore carries pulse sources on nodes that nothing else touches, whose corners are ngspice breakpoints. Ten of them hold the step under 0.5 ns from 6 to 26 ns into each edge, and thirteen hold it under 0.1 us from 7.8 to 13 us after each edge. The clock itself keeps its 20 ns edges.

The marker spacing was chosen from scratch runs of the whole amplifier (not kept) with 1 ms to 5 ms of chopping at tt, ss_cold, ff_hot and ss at 0 C and 1.2 V.

.. list-table::
   :header-rows: 1

   * - Time points
     - Result
     - CPU per simulated ms
   * - none beyond the 1 us step limit
     - stops 6 ns into the first clk edge after reset at ss_cold (100.006 us)
     - about 40 s
   * - every 1 ns over 40 ns of each clk edge
     - stops 12 ns into a clk edge (ss at 1.2 V) and at a clkd crossing (tt, 609 us)
     - 36 s
   * - as above, with a 0.25 us step limit
     - stops at clkd crossings (tt at 2.86 ms, ss at 1.2 V at 259 us)
     - 80 to 90 s
   * - as above, with points every 0.25 us from 6 to 16 us after each edge
     - stops 10 ns into a clk edge (ff_hot, 4.9 ms) and at a clkd crossing (ss at 1.2 V, 859 us)
     - 90 to 95 s
   * - every 1 ns at the edges, every 0.1 us from 6 to 16 us
     - all three 5 ms runs go through
     - 127 to 136 s
   * - every 0.5 ns at the edges, every 0.1 us from 7 to 14 us
     - twelve 1.5 ms runs (three corners, four input levels) go through
     - 113 to 133 s

The ss run at 1.2 V that stopped 12 ns into an edge with 1 ns spacing went through with 0.5 ns and 0.25 ns spacing. With the 1 ns points, gear integration stopped earlier at every corner, and newtrunc and itl4 from 3 to 50 stopped at the same times. The markers are a property of the benches, not of the circuit, and a run that stops still fails its row.

With these time points the runs that stopped at clock edges go through, but a run of `signoff run` on commit 5ebe5ca still stopped at three clkd crossings: 8.72 us after a clk edge at ss_cold (function at 1.1 ms, start-up at 2.2 and 2.7 ms) and 10.2 us after an edge at tt (function at 2.16 ms, start-up at 1.31 ms). At the ss_cold stop, the last accepted steps were 6 to 26 ns long while the timer's first output inverter was switching, so even 0.1 us spacing leaves steps far longer than the inverters' and the gates' transitions. The step cannot be held finer over the whole window where clkd may cross without multiplying the cost, so the mend has to be in the circuit: the timer's output and the blanking gates after it must switch so that no step spans a fast cascade. That is open.

The supply ramp of the start-up bench has the same hazard, because the logic switches at unknown times while vdd rises. Without time points it stopped within 2 us at tt and ff_hot. The start-up deck therefore holds the step under 1 ns for its first 12 us, which let 80 us runs at tt, ss_cold and ff_hot through.

Differential measures
---------------------

The first benches measured the output as ``meas tran ... avg v(outp,outn)``. ngspice's meas takes a vector name there, not a difference, so every such measure failed, which no run showed while the transients stopped earlier. Each bench now forms ``let vdiff = v(outp)-v(outn)`` after the transient and measures vdiff.

A figure that combines several transients, such as the gain from the +5 and -5 mV runs, also failed, because each transient starts a new plot and the earlier measures are not visible in it. The decks now name each run's plot (tran1, tran2 and so on, in run order), and the substrate and supply-step decks leave the combining to their post script.

Bench cost
----------

With the fixture's time points the whole amplifier costs about 75 to 90 CPU-s per simulated millisecond at tt and up to about 140 at ff_hot, against 30 to 45 without them. A 2.6 ms run from reset therefore takes 4 to 6 CPU-minutes. The function bench is split into function (+5, -5 and +25 mV) and function_offset (+-15 and +-25 mV) so that each stays under an hour at every corner, and the substrate runs read five periods from 1.6 ms. The offset row (60 runs) and the trimmed-gain row (about 72 runs) cannot fit a CI run of about an hour on 8 cores, so their benches are out of the CI configuration, and the substrate run with the other n-well tie is out too. Shorter runs with the electrodes and the low-pass preset are the way back in.

Pseudo-resistors and the input pair's gate current
--------------------------------------------------

Once the wells were linear capacitors, the DC operating point with the amplifier held in phase 1 no longer converged, and with rshunt (a diagnosis only) vgp settled at 1.46 V. The back-to-back diode-connected pseudo-resistors can carry only the reverse device's leakage, about a picoampere, while the input pair's gate current is about 19 pA per side at tt (9 pA at ss_cold, 47 pA at ff_hot). The capnet block testbench gives a high-pass corner of 0.21 Hz at 0 V and leaves vgp at 0.076 V against outputs at 0.45 V, pulled down by switch junction leakage. The first cut only seemed to work because its dantenna well estimates leaked about 50 pA and forward-biased the pseudo-resistors.

A gate-biased pseudo-resistor that holds vg within 10 to 15 mV against 60 pA was tried in the capnet block testbench (scratch, not kept). Its conductance of about 6 nS took the gain at code 16 from 20.0 to 14.5 V/V and put the high-pass corner near 1 kHz, so it was not kept. Carrying the gate current and keeping the feedback path above 5 Gohm needs either a common-mode path to the reference that the differential loop does not see, or a smaller gate current in the input pair. Until then the noise and loop benches print no figure: they refuse an operating point where vgp and vgn sit more than 50 mV from the output common mode. In the CI run of commit fe7e553 the phase-1 operating point converged only at ff_hot, where leakage balances the gate current with vg 28 mV under the output common mode, and there the loop bench gave 102.8 degrees (differential, unity gain at 133 kHz) and 66.6 degrees (common mode, 224 kHz). The noise analysis at ff_hot did not converge in its own operating point. Whole-amplifier transients are not affected over their few milliseconds, because rs sets vg at reset and the gate current moves it by about 1 mV per millisecond.

Common-mode reference
---------------------

At ff_hot the first cut's reference put the output common mode at 0.344 V against 0.45 V. The reference is now the midpoint of a PMOS-stack replica and an NMOS-stack replica split by matched rhigh, so it follows the middle of the outputs' window. In the core block testbench (benches/blocks/core_tb.sp) the output common mode is 0.535 V at tt, 0.416 V at ss_cold and 0.652 V at ff_hot, within 11 mV of the window's middle, and the tail's source-drain margin is at least 80 mV at every corner and crossing. The reference now moves about 45 mV for a 100 mV supply step, which supply_step must show to be harmless.

The OTA itself cannot give 90 dB at the output extremes of +-0.25 V. With vcmref swept from an ideal source, the best gain there is 87 dB at tt, 74 dB at ss_cold and 79 dB at ff_hot, because the PMOS source stack drops 0.43 V at ss_cold (the plan assumed 0.2 V) and the folding sinks sit at their knee. The OTA's stacks must be resized, and the function_offset rows will show the effect on the gain.

Phase-one operating point
-------------------------

The first cut held phase 1 by stopping the clock and passing node voltages as nodesets, and its operating point came out in reset. The noise and loop benches now hold every switch line with the kit's tie cells (benches/phase_one.spice and benches/reset_state.spice), print each line at the operating point and give no figure when a line is not at its level.

Estimates in the drawn cells
----------------------------

The first LVS of the core refused its schematic, because the output wire loads (CWP, CWN) and the well junction estimates (DWV, DWP, DWC) in ota.sch and cmfb.sch are plain capacitors, which no layout can match. They are now out of both cells, since the extracted core carries its own wiring and well capacitance. The stability bench, which opens the loops by instantiating ota and cmfb apart on the schematic, and the core block testbench put the same estimates beside their instances.

Resistor markers in Magic's GDS
-------------------------------

Magic writes the kit's rhigh and rppd with no EXTBlock (111/0) and rhigh with no nSD (7/0), so the first extraction of the core found no resistor at all. `layout/markers.py` adds both layers to every resistor cell of the GDS after Magic has written it. A first version grew them from the poly heads only and left the bodies bare, because a resistor body is on PolyRes (128/0) and not on GatPoly. The markers now cover body and heads, grown by 0.18 um.

MIM capacitors above the generator's size
-----------------------------------------

Magic's cap_cmim generator stops at 30 um and silently drew 30 x 30 um where the schematic asks for 40.8 x 40.8 um. The core script paints COP and CON itself (Metal5 plate, MIM and its TopMetal1 contact) and brings each plate down to Metal2 through its own vias, which LVS accepts as cap_cmim of the schematic's size.

Guard rings of the MOS generator
--------------------------------

With the gate contact on the top only, Magic's MOS generator puts the guard ring 0.25 um from the gate on the side without a contact. The kit's deck then reported pSD.i on every PMOS gate and pSD.j on every NMOS gate. The script asks for the ring 0.37 um from the device core (set_y_to_guard), which clears both rules. The contact is kept on one side so that the Metal2 risers of sources and drains can leave downwards without passing the gate pads.

Degeneration devices of 0.15 um
-------------------------------

For MNDA and MNDB (0.15/210 um) the generator draws dog-bone contacts whose Metal1 lies 0.14 um from the gate contact's Metal1 (M1.b) and covers only 0.063 um2 (M1.d). The script moves these contacts out to 0.38 um from the gate (gate_to_diffcont) and widens their Metal1 away from the gate.

Via end caps and short trunks
-----------------------------

The first clean LVS still had M2.c1 and V3.c1 errors, because the tie vias and the trunk vias sat at the very end of their wires, and M4.d on trunks with one track. Each tie now has a Metal2 pad that overhangs its via, each track runs 0.12 um past its trunk, and each trunk runs 0.3 um past its end vias.
