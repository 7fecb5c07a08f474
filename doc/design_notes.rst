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

The output chopper is blanked by a transmission gate in each output of chop_out, placed between the chopper and rhigh. The blank cell drives the gates of these switches on two lines, pass (NMOS) and passb (PMOS). At each clk edge both lines are driven to the off level within 5 ns of the clock's half-supply crossing, through transistors gated by clk and by the timer's own clk inverter, so the switches open inside the time points that the bench fixture places at clk edges. When the timer's ramp has crossed, the lines return through unit current sources and slew at about 1 V/us. The q lines of chopgen follow p1 and p2 and switch only at clk edges.

The ramp is unchanged from the first rebuild. C1 is charged and discharged from rail to rail by unit mirrors of one finger width (2 um PMOS and 1 um NMOS at L 4 and 8 um), fed by a 2.4/125 um NMOS on ibias and a sink diode of its own, so no switching node touches the OTA's bias gate. The ramp inverter (4 um channels, PMOS four times wider) trips near half the supply, so both edges lag by about C1 times half the supply over the current. Its output, sharp, carries C2 (54 fF), which holds it under 2 V/us. A second stage made of the ramp inverter's long devices between a unit source and a unit sink gives settled, the complement of sharp, slewing under 2 V/us into C3. Each gate line is a static complex gate of clk, its inverse, sharp and settled, with C4 or C5 on the output. The strong side of each gate conducts only through a clk-gated transistor, and the other side is starved by a unit source or sink, so no path switches fast at the ramp's crossing. After a rising edge pass returns on sharp and passb on settled, and after a falling edge the other way round, so the window ends on settled at both edges.

No stage after the ramp is a minimum inverter or a kit gate, and no stage driven by the ramp is regenerative. C1 is 25 x 25 um, down from 26.7 um, because the two slow stages add 1.0 to 2.4 us to the window. The sizes were set in the block testbench, where a symmetric starved stage with short logic devices left settled between the rails until sharp was within a threshold of the rail, and the window after a rising edge at ff_hot reached 16.5 us. The ramp inverter's long devices fixed it.

The window is taken from the clock's half-supply crossing to the later of pass rising and passb falling through half supply. The blank_delay row holds it to 8 to 15 us after both edges at every corner, and the same bench prints the fastest slew of pass, passb, sharp and settled away from the clk edges (slew_v_per_us). The block testbench (benches/blocks/blank_tb.sp) gives these figures with the switches' gates and 20 fF of wire on each line.

.. list-table::
   :header-rows: 1

   * - Corner
     - After rising edge (us)
     - After falling edge (us)
     - Fastest slew (V/us)
     - Current (uA)
   * - tt, 1.2 V, 27 C
     - BT_TT_R
     - BT_TT_F
     - BT_TT_S
     - BT_TT_I
   * - ss, 1.08 V, 0 C, wcs
     - BT_SS_R
     - BT_SS_F
     - BT_SS_S
     - BT_SS_I
   * - ff, 1.32 V, 70 C, bcs
     - BT_FF_R
     - BT_FF_F
     - BT_FF_S
     - BT_FF_I
   * - ss, 1.32 V, 0 C, wcs
     - BT_SH_R
     - BT_SH_F
     - BT_SH_S
     - BT_SH_I
   * - ff, 1.08 V, 70 C, bcs
     - BT_FL_R
     - BT_FL_F
     - BT_FL_S
     - BT_FL_I

The capacitor network (capnet) also takes q1 and q2. Its sampling switches now track the OTA output from the clk edge instead of from the end of the window, and the value they hold at each falling q edge is the settled one, as before. Its q-driven timers (qt1 and qt2, 3.1 nA into 1 pF) now drain for the whole half period, about 0.155 V per window instead of 0.12 V.

Delay cells in the non-overlap loop
-----------------------------------

The chopper logic alone, with ideal clocks, stopped with 'timestep too small' at clock edges while its non-overlap loops used sg13g2_dlygate4sd3_1 (L = 500 nm inside). With sg13g2_dlygate4sd2_1 or sd1 the same logic ran 3 ms cleanly. The loops now use six sd2 cells on each side. With the output chopper and its timer as the q lines' load, the nonoverlap bench gives a gap of 1.46 to 1.48 ns at tt, 2.19 to 2.23 ns at ss_cold and 1.11 ns at ff_hot between p1 and p2, and the same within 2 ps between q1 and q2. ff_hot is 0.11 ns above the 1 ns floor, so any change in the loop's load must be checked there.

Solver settings for the whole amplifier
---------------------------------------

Every bench uses ngspice's default trapezoidal method, with a 1 us step limit, and no bench retries with other settings. With the wells as linear capacitors and the new timer, the 1 ms supply-current run at tt went through in some arrangements and stopped in others, still at a clock edge or a timer crossing with 'trouble with node vdd'. A scratch bisection (not kept) found these facts.

- The chopper logic alone (chopgen with its clock through 1 kohm and vss through 200 ohm) stops at ss_cold at 100.006 us, 6 ns into the first falling clock edge after reset. It stops at the same time under backward Euler and second-order gear, with reltol from 1e-4 to 1e-2, larger abstol and vntol, gmin, rshunt, cshunt, itl4, either sparse solver, and step limits from 1 us down to 50 ns.
- It runs through at tt, at ss with 27 C, at ss with 1.2 V, with 5 ns clock edges, or with vss tied straight to ground. Removing any one cell of chopgen also lets it run through, so no single cell is the cause.
- Internal stack nodes of the kit's flops and gates are pumped 0.3 to 0.37 V beyond the rails by gate coupling at clock edges.
- The same stop at tt was met at the timer's crossing, and moved or vanished when the timer's output stage or wire loads changed.

A run of the logic alone under a debugger, with a breakpoint in the kit's compiled PSP model, showed the mechanism. At a clock edge ngspice's trial step grows from 2 to 4 to 8 ns, or after a lost breakpoint jumps to a tenth of the step limit, and one step then spans the whole switching cascade from clk through clk_n and clk_buf into the flops' internal clock nodes and stack nodes. The kit's PSP model has no voltage limiting, so Newton's method moves these few-femtofarad nodes by volts, then kilovolts, and after about 23 iterations the solution is NaN. Every retry starts from that NaN, so no smaller step or solver option recovers, which is why they all stopped at the same time. Node vdd is named only because it is the first node that the convergence test reads. Switching off the model's junction, gate-current, GIDL and impact-ionisation terms one at a time (in copies of the model cards, for the diagnosis only) changed nothing. A clock written as a piecewise-linear source with a vertex every 1 to 4 ns along each edge let some of these runs through and not others, and the blanking timer's crossing, which has no breakpoint, failed the same way. It was not kept.

ngspice's OSDI interface evaluates the model at the last Newton iterate, with no predictor, so a step that fails from NaN cannot recover at any smaller size. No change to the circuit or to an estimate removes the hazard, because every kit gate switches within a few picoseconds once its input crosses. What can be controlled is the step at the moments when a cascade switches, and the circuit is made so that these moments are known: the receiver and the flops switch 6 to 26 ns into each clk edge and into the release of rst_n, and nothing switches fast at any other time. The shared bench fixture therefore carries pulse sources on nodes that nothing else touches, whose corners are ngspice breakpoints. Ten of them hold the step under 0.5 ns from 6 to 26 ns into each clk edge, ten more do the same at the release of rst_n, and twenty-one hold it under 0.1 us from 6.8 to 15.2 us after each edge, where the blanking timer's slow stages move at every corner. The clock itself keeps its 20 ns edges.

The marker spacing was chosen from scratch runs of the whole amplifier (not kept) with 1 ms to 5 ms of chopping at tt, ss_cold, ff_hot and ss at 0 C and 1.2 V. These runs had the first timer, whose output clkd gated chopgen's q lines.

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

With the first time points the runs that stopped at clock edges went through, but a run of `signoff run` on commit 5ebe5ca still stopped at three clkd crossings: 8.72 us after a clk edge at ss_cold (function at 1.1 ms, start-up at 2.2 and 2.7 ms) and 10.2 us after an edge at tt (function at 2.16 ms, start-up at 1.31 ms). At the ss_cold stop, the last accepted steps were 6 to 26 ns long while the timer's first output inverter was switching, so even 0.1 us spacing left steps far longer than the inverters' and the gates' transitions. The timer's minimum inverters and chopgen's blanking gates are gone (see the entry on the blanking timer), and every node that moves at the ramp's crossing slews under 2 V/us, so a 26 ns step moves it by about 0.05 V.

Two stops were met while this was checked. With the window's time points taken out, runs at tt stopped 8.64 and 8.97 us after a clk edge, where the ramp inverter starts to move, and the step there was bounded only by the 1 us limit. The window's time points therefore stay, widened to 6.8 to 15.2 us to cover the slow stages at every corner. The -25 mV run of function_offset at tt also stopped 6 ns into the release of rst_n at 75 us, where the flops' reset nodes switch with no time point near, so the fixture now places ten points there as well.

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

Operating point at ss_cold
--------------------------

At ss_cold the DC operating point of the whole amplifier in reset does not converge, and the transient operating point that ngspice tries next also fails, so function_offset (and every deck that starts from an operating point) gives no figure there. gmin stepping and source stepping fail, and the last values are NaN. The same deck with the first timer, the old chopgen and the old chop_out fails the same way, so the cause is not in the blanking path. The ss_cold runs of the CI run of commit d004f27 did start, and the only circuit change since then is commit 03fc5c5 (regulated pseudo-resistors, the 5 x 12/1.6 um input pair and ibias into the signal path), so the cause is most likely there. At tt gmin and source stepping also fail, but the transient operating point converges. The cause is open. The start-up bench uses no operating point and is not affected.

Conditional expressions in control blocks
-----------------------------------------

The first blank_delay deck took the later of two crossings with ``a > b ? a : b`` in a ``let``, and ngspice returned the first operand whatever the comparison gave, so the window printed was that of pass alone. The decks now take the larger value as ``(a + b + abs(a - b)) / 2``.
