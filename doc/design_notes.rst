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

The output chopper is blanked by two gate pairs in each output of chop_out, placed between the chopper and rhigh. One pair conducts in the half period after a rising clk edge and the other in the half period after a falling edge, and the blank cell drives each gate on its own line (pass_rise and pass_fall for the NMOS, passb_rise and passb_fall for the PMOS). Each line is a 22 x 22 um MIM capacitor. While its half period lasts, a unit mirror of about 60 nA from ibias charges an NMOS line up from vss or discharges a PMOS line down from vdd, so the line ramps at about 0.08 V/us and the switch turns on where the ramp passes its threshold at the output level, about 11 us after the edge. In the other half period a clk-gated transistor holds the line at its off level, and at the edge it empties the line within a few ns, so the switches open inside the time points that the bench fixture places at clk edges. The q lines of chopgen follow p1 and p2 and switch only at clk edges.

The first rebuild of the timer kept a ramp, an inverter that detected its crossing and complex gates that drove the switch lines. A time step of up to 1 us that spanned the inverter's crossing ended in NaN (solver settings, below), so the bench fixture had to place a time point every 0.2 us from 6.8 to 15.2 us after every clk edge, which set about 40% of all time points. The present lines have no gain stage at all. Every node that moves between the edges is a linear ramp on a 0.7 pF capacitor fed by at most 60 nA, so a 1 us step moves it by under 0.1 V, and the fixture places no time point between the edges. The timer has 22 transistors in place of 36, and its window no longer depends on the supply through a trip point.

The window is measured by the blank_delay bench from the clock's half-supply crossing to the moment the blanking switch conducts again, read as the switch's own output (lpp) following its input (ap) within 10% of the difference across rhigh, that is with the switch resistance under about a tenth of rhigh's. This is the first line that turns the switch on, whichever kind it is. The bench holds the output chopper in phase 1 with tie cells and swaps the OTA outputs (0.5 and 0.4 V through 10 kohm) at each clk edge as the chopped signal does, so it reads the window during reset and runs for 320 us. The earlier bench took the later of the two gate lines at half supply, which could read up to 2.4 us late.

.. list-table::
   :header-rows: 1

   * - Corner
     - After rising edge (us)
     - After falling edge (us)
     - Fastest line slew (V/us)
   * - tt, 1.2 V, 27 C
     - 11.96
     - 10.58
     - 0.098
   * - ss, 1.08 V, 0 C, wcs
     - 11.67
     - 10.36
     - 0.100
   * - ff, 1.32 V, 70 C, bcs
     - 12.00
     - 10.69
     - 0.096

These come from signoff sim of blank_delay at each corner on the rebuilt timer, before the commit that brings it in. The window after a rising edge is the longer one because the OTA output that the bench drives there is the higher one (0.5 V), which the NMOS reaches later. The block testbenches ran at tt, ss_cold, ff_hot and the four crossings on the rebuilt timer (scripts/block_benches.py with blank_tb and chop_out_tb, before the commit that brings them in). blank_tb times each line to its turn-on level at the output common mode, 0.9 V for the NMOS lines and 0.3 V for the PMOS lines. chop_out_tb times the window as the switch sees it, from the clk edge until the current into the low-pass is back to 90% of its level, with 0.45 V on the OTA side and 0.35 V on the far side of rhigh. The window is compared with 8 closed-loop time constants, 1/(2 pi f) from the differential loop's unity-gain frequency in the core testbench of the same case (design notes, block testbenches at the crossings), which the rebuild does not change.

.. list-table::
   :header-rows: 1

   * - Case
     - Line at its turn-on level (us)
     - Window in chop_out_tb (us)
     - 8 time constants (us)
     - Timer current (uA)
   * - tt
     - 9.53
     - 11.15
     - 9.87
     - 0.158
   * - ss_cold
     - 7.91
     - 10.80
     - 
     - 0.184
   * - ff_hot
     - 11.50
     - 11.12 to 11.13
     - 
     - 0.146
   * - ss_cold_high
     - 9.66
     - 10.56
     - 9.79
     - 0.196
   * - ff_hot_low
     - 9.22
     - 11.17
     - 10.35
     - 0.135
   * - ss_cold_bcs
     - 6.52
     - 9.03
     - 8.78
     - 0.178
   * - ff_hot_wcs
     - 13.95
     - 13.12 to 13.13
     - 11.58
     - 0.154

The window lies within 8 to 15 us and beyond 8 time constants at every case where the core testbench gave the loop's unity-gain frequency, and the timer draws at most 0.2 uA against its 0.3 uA budget. The first rebuild missed 8 to 15 us at ss_cold_bcs (7.6 us) and ff_hot_wcs (16.5 us). The first rebuild's figures from the block testbench on commit 95d7339 were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - After rising edge (us)
     - After falling edge (us)
     - Fastest slew (V/us)
     - Current (uA)
   * - tt, 1.2 V, 27 C
     - 11.03
     - 10.56
     - 1.99
     - 0.170
   * - ss, 1.08 V, 0 C, wcs
     - 9.08
     - 9.25
     - 1.88
     - 0.172
   * - ff, 1.32 V, 70 C, bcs
     - 13.86
     - 11.62
     - 1.51
     - 0.220
   * - ss, 1.32 V, 0 C, wcs
     - 10.77
     - 10.08
     - 2.56
     - 0.196
   * - ff, 1.08 V, 70 C, bcs
     - 11.25
     - 10.59
     - 1.38
     - 0.163
   * - ss, 1.08 V, 0 C, bcs
     - 7.61
     - 7.71
     - 2.23
     - 0.168
   * - ff, 1.32 V, 70 C, wcs
     - 16.54
     - 13.91
     - 1.31
     - 0.239

The capacitor network (capnet) also takes q1 and q2. Its sampling switches now track the OTA output from the clk edge instead of from the end of the window, and the value they hold at each falling q edge is the settled one, as before. Its q-driven timers (qt1 and qt2, 3.1 nA into 1 pF) now drain for the whole half period, about 0.155 V per window instead of 0.12 V.

Delay cells in the non-overlap loop
-----------------------------------

The chopper logic alone, with ideal clocks, stopped with 'timestep too small' at clock edges while its non-overlap loops used sg13g2_dlygate4sd3_1 (L = 500 nm inside). With sg13g2_dlygate4sd2_1 or sd1 the same logic ran 3 ms cleanly. The loops used six sd2 cells on each side at first. With the output chopper and its timer as the q lines' load, the nonoverlap bench then gave a gap of 1.46 to 1.48 ns at tt, 2.19 to 2.23 ns at ss_cold and 1.11 ns at ff_hot between p1 and p2, and the same within 2 ps between q1 and q2, while the chopper logic's own testbench gave 0.997 ns at ff_hot. The loops now use seven cells on each side, and the nonoverlap bench gives 1.65 to 1.66 ns at tt, 2.43 to 2.49 ns at ss_cold and 1.25 to 1.26 ns at ff_hot (signoff sim on commit f2ee17c).

Solver settings for the whole amplifier
---------------------------------------

Every bench uses ngspice's default trapezoidal method, with a 1 us step limit, and no bench retries with other settings. With the wells as linear capacitors and the new timer, the 1 ms supply-current run at tt went through in some arrangements and stopped in others, still at a clock edge or a timer crossing with 'trouble with node vdd'. A scratch bisection (not kept) found these facts.

- The chopper logic alone (chopgen with its clock through 1 kohm and vss through 200 ohm) stops at ss_cold at 100.006 us, 6 ns into the first falling clock edge after reset. It stops at the same time under backward Euler and second-order gear, with reltol from 1e-4 to 1e-2, larger abstol and vntol, gmin, rshunt, cshunt, itl4, either sparse solver, and step limits from 1 us down to 50 ns.
- It runs through at tt, at ss with 27 C, at ss with 1.2 V, with 5 ns clock edges, or with vss tied straight to ground. Removing any one cell of chopgen also lets it run through, so no single cell is the cause.
- Internal stack nodes of the kit's flops and gates are pumped 0.3 to 0.37 V beyond the rails by gate coupling at clock edges.
- The same stop at tt was met at the timer's crossing, and moved or vanished when the timer's output stage or wire loads changed.

A run of the logic alone under a debugger, with a breakpoint in the kit's compiled PSP model, showed the mechanism. At a clock edge ngspice's trial step grows from 2 to 4 to 8 ns, or after a lost breakpoint jumps to a tenth of the step limit, and one step then spans the whole switching cascade from clk through clk_n and clk_buf into the flops' internal clock nodes and stack nodes. The kit's PSP model has no voltage limiting, so Newton's method moves these few-femtofarad nodes by volts, then kilovolts, and after about 23 iterations the solution is NaN. Every retry starts from that NaN, so no smaller step or solver option recovers, which is why they all stopped at the same time. Node vdd is named only because it is the first node that the convergence test reads. Switching off the model's junction, gate-current, GIDL and impact-ionisation terms one at a time (in copies of the model cards, for the diagnosis only) changed nothing. A clock written as a piecewise-linear source with a vertex every 1 to 4 ns along each edge let some of these runs through and not others, and the blanking timer's crossing, which has no breakpoint, failed the same way. It was not kept.

ngspice's OSDI interface evaluates the model at the last Newton iterate, with no predictor, so a step that fails from NaN cannot recover at any smaller size. No change to the circuit or to an estimate removes the hazard, because every kit gate switches within a few picoseconds once its input crosses. What can be controlled is the step at the moments when a cascade switches, and the circuit is made so that these moments are known: the receiver and the flops switch 6 to 26 ns into each clk edge and into the release of rst_n, and nothing switches fast at any other time. The shared bench fixture therefore carries pulse sources on nodes that nothing else touches, whose corners are ngspice breakpoints. Ten of them hold the step under 0.5 ns from 6 to 26 ns into each clk edge, ten more do the same at the release of rst_n, and eleven hold it under 0.2 us from 6.8 to 15.2 us after each edge, where the blanking timer's slow stages move at every corner (their spacing is in the entry on bench cost). The clock itself keeps its 20 ns edges.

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

CI must finish inside two hours on 8 cores, and the CI run of commit a4844f6 took 13,075 s because its whole-amplifier runs cost about 370 to 460 s of CPU for each simulated millisecond and its benches simulated about 145 ms. The cost per millisecond has two parts. The fixture's time points set the number of steps, and the extracted core sets the cost of each step. Scratch runs of the supply-current deck, 0.45 ms at tt on the netlists of that CI run with four runs sharing the cores, gave these figures (the decks are not kept).

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - none (window points every 0.1 us)
     - 5,111 time points, 160 s
   * - no window points
     - stops 8.64 us after the first clk edge, where the ramp inverter starts to move
   * - window points replaced by a 1.6 MHz source on 1 pF, whose truncation error holds the step near 0.1 us in the window
     - stops 9.39 us after the clk edge at 550 us
   * - window points replaced by the same kind of source driven from the timer's nodes
     - stops 8.86 us after the clk edge at 200 us
   * - core's coupling capacitors under 1 fF left out (diagnosis only)
     - 133 s, same time points
   * - core's 126 resistor segments as plain resistors (diagnosis only)
     - 143 s, same time points
   * - core's schematic in place of the extracted core
     - 64 s, same time points

So the step count is kept by breakpoints alone, and the extracted core costs about 2.5 times the schematic for each step, of which about a sixth is its small coupling capacitors and a tenth its resistor segments. Steps limited by truncation error alone were not safe in the window. After each breakpoint ngspice cuts the step to a tenth of the interval to the next one and restarts at first order, so the window's points cost about four steps each. Runs of 1 ms at tt, ss_cold and ff_hot with fewer window points all went through.

.. list-table::
   :header-rows: 1

   * - Window points
     - Time points in 1 ms (tt, ss_cold, ff_hot)
     - CPU (s)
   * - every 0.2 us
     - 8,776, 8,717, 8,785
     - 305, 356, 309
   * - every 0.3 us
     - 7,433, 7,432, 7,454
     - 279, 346, 273

The fixture now places its window points every 0.2 us. The 0.3 us spacing also went through, and the closer one keeps a margin. With the 1 MHz bounce the same deck took 908 s for 0.45 ms at tt (25,419 time points), about 2,000 s for each millisecond, because every 20 ns edge of the bounce is two breakpoints.

The larger saving is in the length of the runs. Every bench that reads a settled output now takes the means over whole periods from 0.75 ms and extrapolates them to the final value (settled outputs from short runs, below). The substrate bench starts its bounce at 0.7 ms, 50 us before the first of its five windows, so each bounced run settles as one exponential from there, as the quiet run does, and its quiet run has no bounce breakpoints at all. The two bounce phases are two benches (substrate and substrate_late), each with its own quiet run, so they run side by side. The start-up bench ends at 3 ms and carries the output on as one exponential, at the rate of its last periods, where it is still outside 1% at the end.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per corner (ms), before
     - Now
   * - function
     - 7.8
     - 3.15
   * - function_offset
     - 2.9
     - 2.9
   * - substrate
     - 6.3, two runs with bounce
     - 2.5, 0.55 ms of bounce
   * - substrate_late
     - in substrate
     - 2.5, 0.55 ms of bounce
   * - supply_step
     - 6.0
     - 2.1
   * - startup
     - 8.0
     - 3.0
   * - current (tt)
     - 1.0
     - 1.0
   * - offset (20 samples at tt)
     - 2.6 each
     - 1.05 each

The shortened benches give the figures of the long ones (signoff sim of each changed bench, extracted core). The function bench gives 19.991, 19.994 and 19.951 V/V at tt, ss_cold and ff_hot, and a common-mode shift of 18.74, 4.78 and 11.62 mV. The start-up bench gives 1.697, 2.098 and 1.372 ms, against 1.697, 2.099 and 1.373 ms from 8 ms runs. Its post script first rejected the ff_hot run, whose last three periods were settled within 2 uV and so formed no geometric sequence, so steps under 10 uV are now taken as ripple. The supply step gives 1.84, -1.47 and -16.15 uV. The substrate deck with both phases in one run, the bounce then starting at 0.55 ms, gave -10.32 uV (edges on the clk edges) and -2.66 uV (250 ns later) at tt, and took 54 minutes for its three runs.

In signoff sim runs at tt with 7 to 8 runs sharing the 8 cores, the function bench took 1,149 s, supply_step 801 s, current 370 s and one offset sample about 395 s, about 370 s of wall time for each simulated millisecond. The trimmed-gain bench would add about 52 ms, so it stays outside CI as `make gain-trim`, and function_offset keeps the gain between 15 and 25 mV at every corner in CI.

The offset bench reads behind the electrodes, whose 51 kohm and 47 nF settle with 2.4 ms. The input current that the chopper draws leaves a drop across them that still moves during the reading, so the bench adds the drop's remaining change, its slope over the reading times the time constant, to the offset it reads. Under mismatch the output starts from the OTA's own offset, about 4 mV at the output, and settles towards a few uV, so the extrapolation of three periods carries an error of the order of 1 uV at the input. The first three samples at tt read 0.14, 0.49 and 0.44 uV from 1.05 ms runs (signoff sim with three samples), against 0.28, -0.43 and -0.89 uV from the 2.6 ms runs of the CI run of commit a4844f6, whose last windows still held about 0.5 uV of the same transient. Against the row's 20 uV this is accepted, and the row prints every sample.

Time points after the timer rebuild
-----------------------------------

Scratch runs of the supply-current deck, 1 ms at tt, each alone on one core, were taken from the deck that signoff sim wrote and changed one thing at a time (the decks are not kept). The time of each run is ngspice's CPU time.

.. list-table::
   :header-rows: 1

   * - Change from the committed bench of commit 9cce8c4
     - Time points in 1 ms
     - CPU (s)
   * - none (edge points every 0.5 ns, window points every 0.2 us)
     - 8,672
     - 186
   * - no time points at all
     - stops 8.4 us after the clk edge at 200 us, in the timer
     - 
   * - no window points
     - stops 8.6 us after the first clk edge, in the timer
     - 
   * - edge points as single corners 2 ns apart
     - 5,998
     - 148
   * - rebuilt timer, no window points, edge points 2 ns apart
     - stops 12 ns into the clk edge at 650 us
     - 
   * - rebuilt timer, no window points, edge points 1 ns apart
     - 3,505
     - 94
   * - the same with edge points 0.5 ns apart
     - 5,204
     - 111
   * - the same as the 1 ns case, core on its schematic
     - 3,507
     - 39
   * - the same as the 1 ns case, the core's coupling capacitors left out (diagnosis only)
     - 3,507
     - 47

Per edge, the old fixture cost about 216 time points over the logic's cascade and 189 over the timer's window, against 56 for the rest of each half period. With the timer rebuilt the window costs nothing. The edge points 1 ns apart went through the 1 ms run at tt, but in the function bench they stopped 6 to 10 ns into clk edges during reset at every corner (at 350.009 us at tt, 200.006 us at ss_cold, 400.01 and 600.01 us at ff_hot), where only the settling flops of chopgen switch, so the edge points are back at 0.5 ns. What remains is the extracted core. With the same time points the run costs 39 s with the core on its schematic and 94 s extracted, and leaving out only the extracted core's 1,557 coupling capacitors brings it to 47 s, so those capacitors cost about half of every step.

Two cures for the core's share were tried and not kept. Merging each serpentine resistor's 50 um segments into one resistor, with each inner node's capacitance split between the chain's ends, removed 117 nodes and took the run to 85 s, but the reset operating point of the function bench at ss_cold with +25 mV then failed under gmin and source stepping, where the unmerged extraction converged at once. ngspice's KLU solver took the baseline run from 186 to 105 s, but it cannot run .noise, and one solver setting serves every bench.

Reading the low-pass input while the blanking switch conducts was also tried for the function bench, because in steady state the low-pass output equals its mean. It drifted by 3% a period, and the cause was found later: see the entry on the load-line reading.

Event-driven flops
------------------

The long benches now run chopgen with its six flops on XSPICE's own event-driven flop (d_dff), written by flow/event_view.py from the synthesised netlist. Every other cell stays on the kit's transistors, including the clock inverters, the phase gates, the fourteen delay cells and the line drivers, so the non-overlap gap and the line edges are still simulated. The flop's input bridges switch at half the supply, its clock-to-output delay is 200 ps (the kit's typical Liberty at a light load), and its output is a 0 or 1 V level scaled by the supply. After reset the flops only hold their states, so in a chopping run they change nothing. The current, nonoverlap, substrate and function_logic benches keep chopgen whole on transistors, with the ten edge points of the earlier fixture (benches/edges_flops.sp).

Scratch runs (the decks are not kept) of one +5 mV function run, 1.05 ms, each alone on a core, gave these results. "Gate points" are three pulse sources whose corners hold the step under 0.5 ns from 9 to 14.5 ns into each clk edge.

.. list-table::
   :header-rows: 1

   * - Logic view and time points
     - Result
   * - transistors, no time points
     - runs through at tt (1,636 points, 66 s), stops at ss_cold (350 us, in reset) and ff_hot (700.01 us)
   * - flops in Icarus through d_cosim, no time points
     - with ngspice's trtol of 1 for XSPICE decks, runs at tt with 3,332 points (103 s); with trtol 7, stops 11 to 13 ns into a chopping clk edge at tt (900.011 us) and ss_cold (650.013 us)
   * - the same, with bridge delays of 1 ps or 1 ns, hysteresis, 1 fs Verilog precision, or behavioural flops
     - the same stops
   * - flops in Icarus, gate points
     - runs through at every corner: 58, 71 and 63 s at tt, ss_cold and ff_hot; with the ten edge points 88 s at tt
   * - event-driven flops, no time points
     - stops at tt (900.011 us) and ss_cold (650.013 us), runs at ff_hot (62 s)
   * - event-driven flops, points every 1 ns from 9 to 16 ns
     - runs at every corner: 60, 71 and 64 s
   * - the same with a step limit of 2 or 5 us in place of 1 us
     - 60 and 59 s at tt with 18% and 27% fewer points; the 5 us limit moves the output by 0.4%

So the flops were the stop in reset, and the stop that is left comes from the gates and drivers that switch 10 to 13 ns into each edge, where one step spans their cascade as described under solver settings. The benches on the event-driven flops carry the three gate points (benches/edges_gates.sp), and the step limit stays at 1 us. ngspice lowers trtol from 7 to 1 whenever a deck holds XSPICE devices, which put up to three times the time points into the runs, so these benches set xtrtol=7 and run at the same trtol as every other bench.

The first event-driven view never left reset, and the supply dropped by about 0.2 V at the release of rst_n. Its bridge wrote the flop's reset input onto an event node named reset_b, and ngspice's node names ignore case, so that node was the subcircuit's analog pin RESET_B. The event nodes now have names of their own (clock_event, data_event, reset_event).

Icarus through d_cosim was not kept, although it runs the kit's own Verilog models of the flops. Its library can run once in an ngspice process. In signoff sim of the function bench at tt the first run read 80.41 mV, and the second and third printed "This VVP simulation has already run and can not be reused" and read 0 V, because the logic never left reset. Most benches run two or more transients. XSPICE's d_dff has no such limit, and it runs the same function: a rising-edge flop with an active-low reset.

With the event-driven flops a run costs about 3.3 Newton iterations a time point, and matrix loading and factoring take about equal shares (2.7 ms each an iteration at tt, 2,636 equations). The time points are not what sets the cost, because a run with 27% fewer points took as long. In signoff sim of the function bench at tt the chopping part cost 82 s a millisecond, against 35 s a millisecond in reset, and the gain was 19.9963 V/V. That is 1.5 times cheaper than before, and still above 60 s.

That first function bench timed the reset part by stopping each run at 0.6 ms and resuming it. At ss_cold and ff_hot its runs then stopped with "Timestep too small" 11 ns into the second clk edge after resuming (at 0.700011 and 0.650011 ms, in `make views` on the tree of commit 01c6d05), in every run at ss_cold and in two of three at ff_hot. The same deck without the stop went through at ss_cold, and no bench that runs its transients whole has stopped on the event-driven flops (gain_trim's 36 runs, function_offset, supply_step and startup at every corner and offset's 20 samples at tt in the CI run of commit 5beb4d4, and every run of `make views`). The function bench now runs its reset part once more on its own and takes its time off each run's.

Logic views compared
--------------------

`make views` (scripts/views.py) runs the function, offset and supply-step benches on the event-driven flops, as committed, and on copies that keep chopgen whole on transistors with the edge points of benches/edges_flops.sp. signoff sim takes no single sample, so the offset bench runs seeds 1 and 2 on both views. The first run of the target showed that one seed drew different mismatch on the two views, because chopgen came first in the top level and its transistor count differs between them, which moved every later draw. The logic is now the last instance of both top levels, so the analog cells draw alike. The run on the tree committed as f0d4d73 gave this table, with four signoff sims at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Event-driven flops
     - Transistors
   * - function gain (V/V)
     - tt
     - 19.9893
     - 19.9894
   * - function gain (V/V)
     - ss_cold
     - 19.9930
     - 19.9931
   * - function gain (V/V)
     - ff_hot
     - 19.9483
     - 19.9482
   * - offset, seeds 1 and 2 (uV)
     - tt
     - -0.074, -0.054
     - -0.067, -0.056
   * - offset, seeds 1 and 2 (uV)
     - ss_cold
     - 0.028, 0.095
     - -0.016, 0.041
   * - offset, seeds 1 and 2 (uV)
     - ff_hot
     - -0.037, 0.884
     - -0.035, 0.892
   * - supply_step (uV)
     - tt
     - 2.232
     - 1.923
   * - supply_step (uV)
     - ss_cold
     - -4.627
     - -2.366
   * - supply_step (uV)
     - ff_hot
     - -15.71
     - -15.90

The gains agree to 0.0001 V/V and the offsets to 0.06 uV, against a row of +-20 uV. The supply-step shifts agree to 0.3 uV at tt and ff_hot and differ by 2.3 uV at ss_cold, against a row of +-10 uV. At ss_cold each run carries about 500 uV along its load line (see the entry on the load-line reading), and the reading of a shift has not been checked to that level, so this difference is not shown to come from the views. The event-driven runs took 128 to 472 s and the transistor runs 122 to 523 s of ngspice wall time each, with the machine shared.

Bench cost table
----------------

.ci/run prints the cost of every bench from its own run (scripts/cpu_table.py). The CPU column adds up each transient's own time as ngspice prints it, which is process CPU time, and the elapsed column adds up each run's wall time ("Total elapsed time" from ngspice's rusage). The table below comes from the CI run of commit 5aa77bf on 8 cores, which took 5,510 s and ran nothing beside it but two noise runs of about two minutes in its last half hour. The logic and flow benches run no ngspice and have no time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s)
     - Elapsed (s)
   * - gain_trim
     - 12 points, 36 ngspice runs
     - 14,951
     - 15,608
   * - substrate
     - 3
     - 3,785
     - 3,867
   * - substrate_late
     - 3
     - 3,523
     - 3,617
   * - offset
     - 20
     - 3,361
     - 3,663
   * - startup
     - 3
     - 2,149
     - 2,156
   * - function_offset
     - 3
     - 2,058
     - 2,278
   * - function
     - 3
     - 1,896
     - 2,083
   * - supply_step
     - 3
     - 1,126
     - 1,225
   * - function_logic
     - 1
     - 617
     - 691
   * - current
     - 1
     - 314
     - 344
   * - stability_reset, nonoverlap, noise, stability, blank_delay
     - 15
     - 222
     - 229
   * - total
     - 69
     - 34,003
     - 35,761

The total is 34,003 CPU-s against the budget of about 12,000, so on a 2-core machine the run would take far over two hours. The trimmed gain is 14,951 CPU-s of it: each of its twelve points runs the tester's two 1.45 ms runs and one 3.05 ms run that steps through the two offsets and the small signal. The CI run of commit e9bac6a, on the earlier OTA with one 1.45 ms trimmed run at each point, took 13,940 CPU-s; per simulated millisecond the runs of this CI run cost about twice as much, and how much of that is the rebuilt core's stacks and how much is eight runs sharing the machine has not been measured.

Pseudo-resistors and the input pair's gate current
--------------------------------------------------

Once the wells were linear capacitors, the DC operating point with the amplifier held in phase 1 no longer converged, and with rshunt (a diagnosis only) vgp settled at 1.46 V. The back-to-back diode-connected pseudo-resistors can carry only the reverse device's leakage, about a picoampere, while the input pair's gate current is about 19 pA per side at tt (9 pA at ss_cold, 47 pA at ff_hot). The capnet block testbench gives a high-pass corner of 0.21 Hz at 0 V and leaves vgp at 0.076 V against outputs at 0.45 V, pulled down by switch junction leakage. The first cut only seemed to work because its dantenna well estimates leaked about 50 pA and forward-biased the pseudo-resistors.

A gate-biased pseudo-resistor that holds vg within 10 to 15 mV against 60 pA was tried in the capnet block testbench (not kept). Its conductance of about 6 nS took the gain at code 16 from 20.0 to 14.5 V/V and put the high-pass corner near 1 kHz.

The pseudo-resistors are now regulated strings. Each side has eight PMOS of 0.15/5 um in series between vg and a copy of its output's average. The copy is sampled with 40 fF caps that q1 and q2 switch onto a 1.5 pF hold, and a unity buffer of 19 nA drives the string's far end from it, so the string sees the output's average and not the chopped output. The gate of the string sits one diode below its middle node, set by a follower, a matched diode and a cascode, and the diode carries 1/192 of a 3.1 nA sink taken from ibias. The string then looks like about 3.5 Gohm at 0 V (3.54, 3.63 and 3.38 Gohm at tt, ss_cold and ff_hot in the capnet block testbench) and conducts more as its voltage grows, so it carries the gate current with a small drop. The input pair went from 5 x 20/2 um to 5 x 12/1.6 um per side, which roughly halves its gate current (9.2 pA per side at tt in the capnet block testbench).

At the phase-one operating point (noise bench, signoff sim on commit 03fc5c5), vg sits 31.6, 19.3 and -16.0 mV from the output common mode at tt, ss_cold and ff_hot, and the operating point converges at every corner. The smaller pair raises the noise at 10 kHz to 62.0, 58.2 and 73.5 nV/rtHz, so ff_hot misses the 70 nV/rtHz row. The loop bench gives 106.8, 97.1 and 106.1 degrees differential and 78.4, 64.5 and 76.7 degrees common mode. In the capnet block testbench the gain at codes 0, 16 and 31 is 21.12, 20.10 and 19.24 V/V at tt.

Common-mode reference
---------------------

At ff_hot the first cut's reference put the output common mode at 0.344 V against 0.45 V. The second reference was the midpoint of a PMOS-stack replica and an NMOS-stack replica split by matched rhigh. It put the output common mode at 0.652 V at ff_hot, which left too little of a 1.08 V supply for the PMOS stack above the high output at 70 C (entry on output headroom at a hot, low supply). The reference is now a PMOS diode at the input pair's current density, over an rhigh divider that sets vcmref at 0.61 of vdd less the diode's source-gate voltage. It follows the pair's gate level, which the tail needs, and stays low on fast devices. In the core block testbench on the cells of commit 990a5a9 the output common mode is 0.534 V at tt, 0.434 V at ss_cold and 0.638 V at ff_hot, 0.495 V at ff, 70 C, 1.08 V, and the tail's saturation margin is at least 79 mV (ss_cold). The reference moves 58 mV for a 100 mV supply step.

Phase-one operating point
-------------------------

The first cut held phase 1 by stopping the clock and passing node voltages as nodesets, and its operating point came out in reset. The noise and loop benches now hold every switch line with the kit's tie cells (benches/phase_one.spice and benches/reset_state.spice), print each line at the operating point and give no figure when a line is not at its level.

With the output stacks rebuilt (entry on output headroom at a hot, low supply), the phase-one operating point failed from ngspice's own first guess in signoff sim of the noise bench at tt and ff_hot and of the loop bench at tt, after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point. Of 18 scratch operating points (both decks at three corners, each also 1 C warmer and 10 mV higher; not kept) 9 converged, and the same nine converged with gmin of 1e-14 and, of the twelve that were run, with gshunt of 1e-15. With ngdebug the dynamic gmin stepping stalled near a diagonal gmin of 5.76e-12 S. With gshunt of 1e-11 the operating point converges with vgp and vgn at 0.168 V against 0.566 V free, the pair's source 0.40 V lower: in phase 1 vgp and vgn are held only by the regulated pseudo-resistors, whose current is limited to a few pA, and by the pair's gate current, so a shunt to vss of a few pS pulls them down past that limit, and the gmin path folds on its way back. The same deck converged in a DC sweep of the supply from 0.6 V, but the sweep stopped at 0.912 V at ff_hot, and a 1e12 H hold at the free level stopped from a first guess at ss_cold.

Both decks are now run by benches/phase_one_run.py in three steps. It solves the deck's netlist with the switch lines held in reset, where the switches tie each virtual ground to its output and the operating point converges. It then solves phase 1 from that solution as nodesets, with vgp and vgn pulled towards the reset level of vcmref by a conductance that a DC sweep takes from 1e-4 S to 1e-16 S in 0.1 decade steps, so that they move to their free level in steps. Last it runs the deck itself with every node of the sweep's last point as a nodeset, except the switch lines and their tie cells. ngspice releases the nodesets and solves the circuit as drawn, so the figures are those of the free phase-one circuit, and the deck prints and checks every switch line as before. All six runs (both decks at tt, ss_cold and ff_hot) converged in signoff sim on the tree of commit 990a5a9. A pull towards vcmref's node itself, rather than a source at its reset level, stopped at ff_hot with 1.3e-9 S, and a stiff hold of the common mode swept from 50 mV under vcmref stopped at its first point in the loop bench at ss_cold and ff_hot.

Load-line reading
-----------------

Every whole-amplifier output is read from the low-pass input (lpp - lpn in chop_out) while a blanking switch is fully on, not from the low-pass output, which settles with its own time constant after chopping starts at 0.6 ms. In steady state the low-pass output equals the mean of its input over the conducting times, but that mean itself drifts after reset, by 3% a period at first. The cause is the OTA's closed-loop output resistance, some hundreds of kohm for a single folded-cascode stage at a feedback factor of about 1/21. The low-pass current, (lpp - outp)/R, drops across it, and that current decays with the low-pass. With the switch open the OTA's output sits within 0.2% of its final level from the first half period on, and it falls by up to 5% within 5 us of the switch closing.

Scratch runs of +5 mV at tt (the decks are not kept) gave these half-period means of the conducting times. The load column is the conducting mean of (lpp - outp) - (lpn - outn), which is proportional to the low-pass current.

.. list-table::
   :header-rows: 1

   * - Half period from (ms)
     - lpp - lpn (mV)
     - Load (mV)
   * - 0.65
     - 90.79
     - 63.50
   * - 0.75
     - 93.94
     - 41.94
   * - 0.85
     - 96.03
     - 27.71
   * - 0.95
     - 97.41
     - 18.33
   * - 1.00
     - 97.71
     - 14.71

Against the load the means lie on a straight line for each chopper phase, with a worst residual of 11 uV over 0.65 to 1.05 ms. The two phases have their own output and switch, so their lines differ by about 0.28 mV in offset and 3% in slope. The slopes give a source resistance of 356 to 392 kohm at the three corners, of which the blanking switch is 4 to 30 kohm. The reading (cliset.measure.lowpass_reading) fits one line for each phase over whole half periods and takes the mean of the two intercepts at zero load, where the low-pass output settles. A switch counts as fully on where one of its NMOS gate lines is above 0.95 of the supply, because at ss_cold the ramped gates reach full conduction only near the rail, and a mask at half the supply moved the reading by up to 0.08%.

The reading was checked against runs long enough to settle (2.6 to 3.8 ms, where the output moved at most 0.003% in its last period), at +5 and -5 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Reading from 0.65 to 1.05 ms (mV)
     - Settled output of the long run (mV)
     - Difference
   * - tt
     - +5 mV
     - 99.9465
     - 99.9402
     - +0.0063%
   * - tt
     - -5 mV
     - -99.9461
     - -99.9402
     - +0.0059%
   * - ss_cold
     - +5 mV
     - 99.9647
     - 99.9631
     - +0.0016%
   * - ss_cold
     - -5 mV
     - -99.9643
     - -99.9631
     - +0.0011%
   * - ff_hot
     - +5 mV
     - 99.7412
     - 99.7441
     - -0.0029%
   * - ff_hot
     - -5 mV
     - -99.7405
     - -99.7440
     - -0.0035%

At larger outputs the line is less straight. At ss_cold, runs of 3.9 ms from reset settled to 0.29982 V at +15 mV and 0.49878 V at +25 mV, and the reading from 0.65 to 1.05 ms of the same runs was 0.255% and 0.198% high. The gain between them reads 19.918 V/V against 19.896 V/V from the long runs, 0.11% apart. A run that turns from +25 to -25 mV at 1.075 ms and is read from 1.1 to 1.45 ms carries the line about twice as far, and read -0.50072 V against -0.49875 V after 4.6 ms, 0.39% off. The function_offset bench therefore reads each level in its own run from reset. The trimmed-gain runs keep their turn from +5 to -5 mV, because at these levels the same check at ss_cold read -0.099917 V after the turn against -0.099965 V after 4.6 ms, and the gain 19.9881 V/V against 19.9929 V/V, 0.024% apart against a row of +-1%.

There is no extrapolation in time, but the intercept lies beyond the measured half periods along the load line. The last two half periods of the window read 1.4% (ff_hot) to 3.1% (ss_cold) short of it at +-5 mV, and every bench prints this carried part. The method's own error at these levels is under 0.007% of the output, so the function gain, whose row allows +-4.5%, leans on the load line for far less than a tenth of its limit. For the shifts of substrate and supply_step the carried part of each run is some hundreds of uV at the input, and the two runs' carried parts differ by tens of uV, against rows of 100 and 10 uV. The method's error there has not been checked against a long run. The readings move the shifts a long way. In the CI run of commit 5beb4d4 substrate read -1.73, -1.70 and -6.44 uV at tt, ss_cold and ff_hot, and substrate_late -1.72, -3.94 and -6.47 uV, where the CI run of commit d135ecb, extrapolating five periods of the low-pass output, read 33.8, 7.58 and 20.87 uV and 40.2, 20.13 and 24.34 uV. Neither pair of figures is shown to be the settled shift.

The common mode of the function bench is still read from three whole periods of the output and carried to its final value (cliset.measure.settled_series). That remainder is printed, and it is about 1 mV at +25 mV against a row of +-20 mV. The offset bench keeps the same window reading of the output, with its ripple floor, and the electrode drop carried on from its slope.

Gain across the offset at the trim points
-----------------------------------------

This entry and its table describe the OTA before its output stacks were rebuilt; the entry on output headroom at a hot, low supply gives the present circuit, and gain_trim now reads the offsets at every trim point.


`make gain-offset` runs benches/gain_offset.py at the twelve trim points. At each point it reads codes 0 and 31 at 27 C and 1.2 V, chooses the code as a tester would, and reads the gain between +15 and +25 mV and between -15 and -25 mV at that code and at the point's supply and temperature. Each level pair is one 1.45 ms run that turns from one sign to the other at 1.075 ms, read from the low-pass input at zero load current before and after the turn. At +-25 mV a turned run reads up to 0.39% off a long run (see the entry on the load-line reading), which is within a tenth of the rows' +-4.5%. The run on the trees of commits 4b0f613 to 01c6d05, which differ for these runs only in the run times they print (11 points, and the ff_hot point at 70 C and 1.32 V run again after the fix below), chose code 16 at every point and gave these gains.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - vdd (V)
     - +15 to +25 mV (V/V)
     - -15 to -25 mV (V/V)
   * - tt
     - 0
     - 1.08
     - 19.972
     - 19.974
   * - tt
     - 0
     - 1.32
     - 19.994
     - 20.002
   * - tt
     - 70
     - 1.08
     - 19.798
     - 19.847
   * - tt
     - 70
     - 1.32
     - 19.978
     - 19.984
   * - ss_cold
     - 0
     - 1.08
     - 19.918
     - 19.862
   * - ss_cold
     - 0
     - 1.32
     - 20.005
     - 20.014
   * - ss_cold
     - 70
     - 1.08
     - 19.921
     - 19.919
   * - ss_cold
     - 70
     - 1.32
     - 19.993
     - 20.003
   * - ff_hot
     - 0
     - 1.08
     - 19.909
     - 19.931
   * - ff_hot
     - 0
     - 1.32
     - 19.982
     - 19.989
   * - ff_hot
     - 70
     - 1.08
     - 19.259
     - 19.403
   * - ff_hot
     - 70
     - 1.32
     - 19.935
     - 19.944

Every point holds the function limits of 19.1 to 20.9 V/V. The least margin is at ff_hot, 70 C and 1.08 V, where the output reads 491.0 mV at +25 mV against 497.4 mV at tt, so the output starts to compress at a hot, low supply. The end codes read 20.999 and 19.131 V/V at tt, 21.005 and 19.140 at ss_cold, and 20.979 and 19.110 at ff_hot. The twelve points took about 7,100 CPU-s, with the failed first attempt.

The first attempt at ff_hot, 70 C and 1.32 V stopped in the reading with "time must increase". ngspice's steps after a clock edge were a few 1e-14 s apart, and wrdata's default precision printed them as one time. Every deck that writes a record now sets numdgt to 15, and the reading takes repeated time stamps. In the CI run of commit 5beb4d4 the function_offset post stopped with "window 0.00065 to 0.00105 s lies outside the run, 0 to 0.00105 s", because its window end, given in ms and multiplied by 1e-3, came out a rounding step past the record's last time. The reading now allows a window's ends a part per million of a half period.

Output headroom at a hot, low supply
-----------------------------------

gain_trim now reads, at the trimmed code and at each of its twelve points, the gain of a small signal (+5 to -5 mV) and of a 5 mV signal on each electrode offset (+22.5 to +17.5 mV and -17.5 to -22.5 mV), each at the pins, and its error_pct is the worst of the three. On the earlier OTA it gave -2.45% at ff, 70 C, 1.08 V (code 16: 19.510 and 19.510 V/V on the offsets, 19.919 V/V small-signal; signoff sim of that point on the working tree of commit 73a7bf7), against the row's 1%. The output stacks left saturation once the outputs carried the offset: in the core block testbench at that crossing the PMOS cascode was 74 mV and the NMOS sink 31 mV out of saturation at +-0.25 V, with 40.8 dB of open-loop gain there. Three things caused it. The output common mode sat at 0.652 V on ff devices, which left too little of 1.08 V for the PMOS stack above the high output. The PMOS sources' drain was set by an rhigh drop from the fixed bias and the fold node by an rppd drop, so neither tracked the devices' saturation voltage, which grows with temperature while bcs resistors shrink the drops. And the fixed PMOS sources beside the CMFB sources added their saturation voltage to the stack.

The attempts were scratch sweeps of the core block testbench at ff, 70 C, 1.08 V (not kept), read as the open-loop gain at 0.225 V of swing on each side, the swing that 20 mV of offset gives at 20 V/V:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at +-0.225 V (dB)
   * - the earlier OTA
     - 50.1
   * - its cascode and fold-node biases from ideal sources at their best levels
     - 52.5
   * - larger output devices on the earlier biases
     - 55.6
   * - linear degeneration in the CMFB's difference pairs, so that its output does not compress at the swing
     - 66.6
   * - tails of the CMFB as stacks of four unit devices, which hold their current with the sense pairs' sources moving
     - 74.0
   * - the drawn design below
     - about 82

The drawn OTA has no fixed PMOS sources: the CMFB sources (96/16 um, a mirror x10 of the CMFB's 9.6/16 diode) carry all of each side's source current. The PMOS cascodes are 40/2 um and the NMOS cascodes 40/4 um. The PMOS cascode bias is a diode (MB4, 8/2 um) over a triode foot of the same gate (MBP, 4/18 um), and the fold-node reference a diode (MB6) over a triode foot (MBN), so both drops follow the saturation voltage of the devices they bias. The CMFB's degeneration is rhigh in place of the 0.15/210 um triode devices, each of its tails is a stack of four unit devices, and its reference is the one in the entry on the common-mode reference. In the core block testbench on the cells of commit 990a5a9 the open-loop gain at +-0.25 V is 93.1 dB at tt, 68.3 at ss_cold, 90.9 at ff_hot, 77.3 at ff, 70 C, 1.08 V and 36.0 dB at ss, 0 C, 1.08 V with bcs resistors and capacitors, where the output common mode of 0.419 V leaves the low output's NMOS cascode 140 mV out of saturation at 0.25 V; at +-0.2 V, the electrode offset's swing, the gain stays above 80 dB at the trim points (scratch sweeps, not kept). The core's supply current is 12.27 uA at tt.

The layout script draws each series stack as one device whose fingers share their diffusion, and `signoff run signoff/core.toml` passes DRC, LVS, extraction, its bench and the planted layout fault on the redrawn core. With the rebuilt stacks the noise and loop benches needed a first guess for their phase-one operating point (entry on the phase-one operating point).

Supply step at ff_hot
---------------------

This entry and its table describe the OTA before its output stacks were rebuilt; the entry on output headroom at a hot, low supply gives the present circuit.


The supply step moves the output by -15.75 uV at the input at ff_hot behind the electrodes, and by -16.27 uV with the tester's 1 kohm source (signoff sim on commit 03fc5c5), so the electrodes are not the cause. It is a gain change of about 0.08%. The core block testbench at ff, 70 C, with bcs resistors and capacitors, gives an open-loop gain at 0.2 V of swing on each side of 77.4 dB at 1.32 V and 73.7 dB at 1.22 V. Both the folding sinks and the PMOS sources sit at their saturation edge there (margins of -24 mV and -4 mV at 1.32 V). Their drain voltages are set by I x R drops (rppd for the fold node, rhigh under the PMOS cascode bias) fed from the fixed ibias, so they shrink with bcs resistors while the devices' saturation voltage grows with temperature. At ss_cold the same drops are large, and the PMOS sources keep 0.15 V more than they need.

Longer resistors were tried in the core block testbench (not in the whole amplifier):

.. list-table::
   :header-rows: 1

   * - rppd RBN, rhigh RBP and RBX (um)
     - ff_hot gain at 0.2 V, 1.32 and 1.22 V (dB)
     - ss_cold gain at 0.25 V (dB)
   * - 537, 149 (as built)
     - 77.4, 73.7
     - 63.5
   * - 640, 149
     - 79.4, 75.8
     - 38.8
   * - 537, 175
     - 80.4, 76.0
     - 65.3

Each longer drop helps ff_hot a little and takes the window that ss_cold needs, so none was kept. The cure is a cascode bias that tracks the devices' saturation voltage rather than a resistor, which changes the drawn core and is open.

Noise at ff_hot
---------------

This entry and its table describe the OTA before its output stacks were rebuilt; the entry on output headroom at a hot, low supply gives the present circuit.


The noise bench gives 62.0, 58.2 and 73.5 nV/rtHz at tt, ss_cold and ff_hot (signoff sim on commit 03fc5c5), so ff_hot misses the 70 nV/rtHz row. Its device contributions at ff_hot put the input pair at about half of the output noise power, with the pair's flicker noise at 28%. The folding sinks, the CMFB sinks and sources and the gain boosters' input devices make most of the rest. The boosters' share only makes sense if the fold nodes see a low resistance, and they do, because the folding sinks sit at their saturation edge at ff_hot (supply step at ff_hot, above). Three attempts are recorded:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at ff_hot (nV/rtHz)
     - Why not kept
   * - input pair 5 x 20/2 um per side (before the regulated pseudo-resistors)
     - 68.6 (scratch run of the whole amplifier's .noise)
     - about twice the gate current, which the pseudo-resistors would have to carry with vg further from the output common mode
   * - input pair 5 x 12/1.6 um per side (as built)
     - 73.5
     - kept for its gate current
   * - fold-node reference rppd RBN from 537 to 640 um, which puts the sinks in saturation at ff_hot
     - 67.1 (60.8 at tt)
     - the open-loop gain at 0.25 V of swing at ss_cold falls from 63.5 to 38.8 dB (core block testbench)

The same cure as for the supply step is open: cascode and fold-node biases that track the devices' saturation voltage instead of an I x R drop from the fixed ibias.

Reset operating point at ss_cold
--------------------------------

With the regulated pseudo-resistors, the function and function_offset benches stopped at ss_cold before their first time step, with 'Transient op failed' and every node NaN (signoff sim on commit a85df7c). In reset q1 and q2 are both low, so each 40 fF sample node of the regulators sits between two switches that are off and has no DC path but their leakage, which is about an attoampere at 0 C. At tt the transient operating point still found a solution. Each sample node now has a small NMOS switch on rs to the output that it samples, as the hold capacitors already had, and the reset operating point converges with dynamic gmin stepping alone at ss_cold.

Reset operating point on the rebuilt OTA
----------------------------------------

With the output stacks rebuilt, the CI run of commit 990a5a9 gave no value for function, function_offset and supply_step at ss_cold, for gain_trim at ss, 0 C at both supplies, and for offset at tt in mismatch sample 6: each run's reset-state operating point failed after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, with every node NaN. With ngdebug, the dynamic gmin stepping of function at ss_cold reached a diagonal gmin of 1e-12 S and failed at the last step to none. The OTA's PMOS sources now take all their current from the common-mode feedback, whose NMOS sense pairs turn off when the outputs start low, so a first guess far under the output common mode leaves the loop with no source current to recover from. The decks that start in reset at full supply now include benches/reset_guess.sp, which sets nodesets on oap, oan, vgp and vgn at 0.61 of vdd less 0.35 V, near the output common mode that the reference gives (0.445 V at 1.08 V against 0.434 V at ss_cold). The trimmed-gain runs include it as well. From it the operating points of function at ss_cold, of gain_trim's stepped run at ss, 0 C at both supplies and of offset in sample 6 converged, and so did those of function and substrate at ff_hot and supply_step at tt (scratch operating points of the CI run's decks with the nodesets added, not kept). The start-up bench ramps its supply from zero and does not include it. In the CI run of commit 5aa77bf, with the nodesets, function, supply_step and gain_trim converged at every point and offset in every sample, but function_offset at ss_cold still failed, and function_logic at tt, which had converged without the nodesets, failed with them. This is open: the operating point of these decks depends on the first guess, and the cure should come from the circuit, a start-up path that keeps some PMOS source current when the common-mode feedback's NMOS pairs are off, rather than from the benches.

Block testbenches at the crossings
----------------------------------

Each block testbench in benches/blocks reads its models, temperature and supply from an include, ``corner.sp``, that ``scripts/block_benches.py`` writes into the run folder of each case. The include holds the ``.lib`` lines for the MOS, resistor, capacitor and diode corners, ``.temp`` and ``.param vsup``. The capnet testbench also reads ``levels.sp``, which holds the output common mode, the reference and the input pair's gate current printed by the core testbench of the same case, so the core always runs first. Each testbench runs from its own copy in ``build/crossings/<case>/`` with the kit's .spiceinit, one ngspice process per run and at most three at once. The testbenches include the netlists from ``../../cells``, so they run only from such a copy two levels under the build folder. A run that stops, prints no figure or fails its own checks is listed at the end, and the target then exits non-zero. A failed source step counts as a stop, because the transient operating point that follows can leave a hold node or a latch anywhere. ``make blocks`` runs the same testbenches at tt into ``build/blocks/tt``.

You run the crossings with the command below. It takes about 9 minutes with three runs at once.

::

   make crossings

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Resistors and capacitors
     - Temperature (C)
     - Supply (V)
   * - ss_cold_high
     - ss
     - wcs
     - 0
     - 1.32
   * - ff_hot_low
     - ff
     - bcs
     - 70
     - 1.08
   * - ss_cold_bcs
     - ss
     - bcs
     - 0
     - 1.08
   * - ff_hot_wcs
     - ff
     - wcs
     - 70
     - 1.32

The table gives the figures from ``make crossings`` with the cells of commit 03fc5c5, and from ``make blocks`` at tt for comparison, except the core rows, which come from the core testbench alone on the cells of commit 990a5a9 (scripts/block_benches.py with --bench core_tb at tt and the four crossings). The capacitor network rows take their levels from the earlier core and have not been run again. A dash is a figure that the run did not print. The needs are those of the plan's budgets and levels table. The blanking timer and the output chopper are being redesigned, so their figures will be taken again.

.. csv-table::
   :header: "Testbench", "Figure", "Needs", "tt", "ss_cold_high", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs"

   "chop_in", "NMOS on-resistance, clean (ohm)", "at most 3 k", "484", "402", "596", "771", "401"
   "chop_in", "NMOS on-resistance, vss 0.16 V low (ohm)", "conducts", "812", "630", "1032", "2068", "529"
   "chop_in", "reset switch on-resistance (ohm)", "", "1042", "868", "1273", "1716", "845"
   "chop_in", "charge into Cin when phase 1 opens (fC)", "", "-0.87", "-0.99", "-0.77", "-0.62", "-1.16"
   "capnet", "gain at code 0", "above 20", "21.12", "21.15", "-", "-", "21.11"
   "capnet", "gain at code 16", "about 20", "20.10", "20.13", "-", "-", "20.10"
   "capnet", "gain at code 31", "below 20", "19.24", "19.26", "-", "-", "19.23"
   "capnet", "high-pass corner at 0 V (Hz)", "under 50", "38.2", "36.3", "-", "-", "36.0"
   "capnet", "vgp less oan with the gate current (mV)", "", "35.8", "16.5", "20.7", "16.5", "23.5"
   "capnet", "vgp shift under the square wave (mV)", "", "-1.11", "-0.58", "-2.99", "-0.61", "-4.50"
   "core", "supply current (uA)", "", "12.27", "11.95", "12.64", "11.76", "12.77"
   "core", "output common mode (V)", "0.45 to 0.63", "0.534", "0.582", "0.495", "0.419", "0.653"
   "core", "reference (V)", "", "0.531", "0.568", "0.500", "0.418", "0.653"
   "core", "DC gain at the common mode (dB)", "at least 90", "94.2", "96.2", "90.3", "93.8", "92.6"
   "core", "DC gain at +-0.25 V (dB)", "at least 90", "93.1", "95.7", "77.3", "36.0", "90.6"
   "core", "output common-mode shift at +-0.25 V (mV)", "under 20", "3.2", "1.8", "4.4", "-25.8", "1.3"
   "core", "tail current change for 100 mV (%)", "under 0.5", "0.29", "0.29", "0.30", "0.42", "0.22"
   "core", "tail saturation margin (mV)", "above 0", "151", "171", "135", "94", "216"
   "core", "differential loop unity gain (kHz)", "", "123", "123", "119", "139", "105"
   "core", "differential phase margin (deg)", "at least 60", "89.2", "89.3", "88.9", "89.1", "89.3"
   "core", "common-mode phase margin (deg)", "at least 45", "60.7", "62.8", "54.3", "59.6", "60.6"
   "core", "OTA input noise at 10 kHz (nV/rtHz)", "", "56.3", "53.2", "61.6", "53.5", "61.2"
   "chopgen", "non-overlap gap, least (ns)", "1 to 3", "1.33", "1.28", "1.37", "2.01", "0.99"
   "chopgen", "non-overlap gap, most (ns)", "1 to 3", "1.33", "1.28", "1.37", "2.01", "0.99"
   "chopgen", "q1 delay after the clk edge (us)", "at least 9.9", "10.00", "10.00", "10.00", "10.00", "10.00"
   "chopgen", "supply current (nA)", "", "16", "11", "191", "8", "242"
   "chopgen", "failed checks", "0", "0", "0", "0", "0", "1"
   "blank", "rising edge delay (us)", "8 time constants to 15", "10.21", "10.12", "9.92", "6.89", "14.70"
   "blank", "falling edge delay (us)", "8 time constants to 15", "10.01", "9.58", "9.94", "7.20", "13.08"
   "blank", "current (uA)", "under 0.3", "0.18", "0.20", "0.18", "0.17", "0.30"
   "chop_out", "low-pass corner (Hz)", "about 1 k", "955", "656", "1553", "1304", "771"
   "chop_out", "gate on-resistance at 0.45 V (ohm)", "", "6289", "4701", "6877", "35033", "2929"
   "chop_out", "rhigh (Mohm)", "about 2.5", "2.50", "3.32", "1.70", "1.99", "2.83"

The input chopper works at every crossing. Its NMOS carries the 0.2 V signal with at most 2.1 kohm even with vss 0.16 V low at ss_cold_bcs.

The capacitor network works at ss_cold_high and ff_hot_wcs, where the trim range brackets 20 V/V and the high-pass corner stays near 36 Hz. At ff_hot_low and ss_cold_bcs its first test does not run. The operating point with the ideal OTA stand-in fails under gmin stepping, source stepping and the transient operating point, every node goes to NaN and ngspice reports trouble with node ibias, so the gains and the high-pass corner are not measured there. The other three tests complete at both cases. In scratch runs (not kept) the same operating point converged at both cases when the stand-in's outputs were plain sources at the output common mode. With the stand-in written as a linear controlled source it converged at ff_hot_low only, and at ss_cold_bcs it fell back to a transient operating point that left the hold node at 25 mV against outputs at 0.48 V. The hold node in phase 1 is defined by leakage alone, which is the likely cause.

The core misses at three crossings on the cells of commit 990a5a9. At ff_hot_low (ff, 70 C, 1.08 V) it gives 90.3 dB at the common mode and 77.3 dB at +-0.25 V, where the low output's NMOS cascode is 57 mV and the PMOS cascode 8 mV out of saturation; at +-0.2 V, the swing of the electrode offset, it keeps more than 80 dB (entry on output headroom at a hot, low supply). At ss_cold_bcs the output common mode is 0.419 V, under the 0.45 V floor, so at +-0.25 V the low output's NMOS cascode is 140 mV out of saturation, the gain falls to 36.0 dB and the common mode moves 25.8 mV. At ff_hot_wcs the output common mode of 0.653 V is over the 0.63 V top, while both gains meet 90 dB. At ss_cold_high every figure meets its need. The OTA's own input noise is at most 61.6 nV/rtHz (ff_hot_low).

The chopper logic misses at ff_hot_wcs, where the non-overlap gap is 0.99 ns against the 1 ns least. The logic contains no resistor or capacitor from the kit, so the same run at ff_hot gives the same 0.99 ns, which a run of the testbench at ff_hot confirmed. The gap comes from six delay cells on each side (GapCells in the logic's source), and one more cell on each side would scale it to about 1.15 ns at ff and 2.3 ns at ss with 1.08 V. That was an estimate. With a seventh cell on each side (commit f2ee17c) the testbench gives 1.12 ns between p1 and p2 and between q1 and q2 at ff_hot and ff_hot_wcs, 1.49 ns at tt and 2.25 ns at ss_cold and ss_cold_bcs, so the crossing is met. The logic's leakage at 70 C on ff is 0.19 to 0.24 uA, against the 0.1 uA that the current budget gives it at tt.

The blanking timer's delay is compared with 8 time constants of the closed loop, taken as 1/(2 pi f) from the differential loop's unity-gain frequency in the core testbench of the same case (9.9 us at tt, 9.8, 10.4, 8.8 and 11.6 us at the crossings). It falls short at ss_cold_bcs (6.9 us), at ff_hot_low (9.9 us) and on the falling edge at ss_cold_high (9.6 us), and at ff_hot_wcs it draws 0.305 uA against the 0.3 uA limit. The output chopper's corner follows its resistor and capacitor corners from 656 Hz to 1.55 kHz. Both blocks are to be run again after their redesign.

After the blanking switches were built, the blank, chop_out and chopgen testbenches ran again at tt, ss_cold, ff_hot and the four crossings (scripts/block_benches.py on commit 95d7339, and chopgen_tb again on commit f2ee17c with seven delay cells). The blanking windows are in the entry on the blanking timer, and they miss 8 to 15 us at ss_cold_bcs and ff_hot_wcs. The output chopper passes its signal with a gain of 0.9999 to 1 at every case, its low-pass corner runs from 643 Hz (ss_cold) to 1.55 kHz (ff_hot), and its blanking switches open and close within the timer's window. The chopper logic passes its own checks at every case run.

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

Conditional expressions in control blocks
-----------------------------------------

The first blank_delay deck took the later of two crossings with ``a > b ? a : b`` in a ``let``, and ngspice returned the first operand whatever the comparison gave, so the window printed was that of pass alone. The decks now take the larger value as ``(a + b + abs(a - b)) / 2``.

The other n-well tie under signoff
----------------------------------

The first deck for the input pair's n-well on vdd redefined the subcircuit core in the deck itself. signoff drops a deck's own copies of listed cells, and core became a listed cell with the drawn layout, so that deck would have simulated the same core as the substrate bench. This was found in the deck that signoff wrote for a run at tt, which held no core of its own. The comparison now runs from two study decks (benches/substrate_well_source.sp and benches/substrate_well_vdd.sp), each with its own core under another name (core_study) and a top level of its own (benches/well_tie_top.sp), on the schematic of the OTA and the common-mode feedback at every corner. `make well-tie` runs both and prints them on one table.

The study decks run the event-driven flops and the load-line reading over 0.75 to 1.05 ms, with the bounce from 0.7 ms, as the substrate benches do. `make well-tie` on the tree committed as 4b0f613 gave this table (the script's check of signoff's exit code was added after the run), each case taking 178 to 249 s of ngspice run time. The figure is the larger shift of the two bounce phases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Well on its source (uV)
     - Well on vdd (uV)
   * - tt
     - 7.42 (early 7.35, late 7.42)
     - 9.26 (early 9.15, late 9.26)
   * - ss_cold
     - 4.65 (early 4.65, late 3.28)
     - -35.03 (early -33.22, late -35.03)
   * - ff_hot
     - -6.79 (early -6.65, late -6.79)
     - -8.22 (early -8.07, late -8.22)

The source tie, which the core was drawn with, gives the smaller shift at every corner. At tt and ff_hot the two ties are within 2 uV, which is inside the 1 to 7 uV by which the carried load-line part moves between runs. At ss_cold the bounce adds 45 uV (source) and 60 uV (vdd) to the carried part, so those figures rest on the load line. Read from the last two half periods alone, without the line, the ss_cold shifts are about -40 and -94 uV, which favour the source tie as well. The study decks keep the schematic's well estimates, 44 fF on the pair's source node and 40 fF on vdd, while the drawn pair's well is about 97 fF, so the comparison may understate the pair's well junction.

Loop bench operating point
--------------------------

With the rebuilt blanking timer in the deck, held by the clock at its low level, the loop bench's operating point at tt did not converge on commit 532cf7e. gmin stepping, source stepping and the transient operating point all failed, with every node NaN and trouble named at vdd. The same deck converged at once with the timer's two gate lines held by ideal sources, and also with the kit's tie cells on them, at 0.535 V output common mode and 0.567 V on vg, as the noise bench gives at tt. ss_cold and ff_hot converged with the timer in place. The loop bench now ties the blanking lines, as it ties every other switch line in phase 1. The timer's gate load on ibias is then absent from that bench. The noise bench and the reset loop bench keep the timer and converge at every corner.

Planted circuit fault after the core was drawn
----------------------------------------------

The planted bias-mirror fault doubles a mirror in the OTA's schematic. Since the core is listed with its layout, every whole-amplifier bench simulates the core as extracted from the layout script, so the patch no longer reaches the simulated netlist. In the CI run of commit a4844f6 the supply current did not move under the fault and the faults check failed. That fault stays in the configuration as a listed miss (signoff/pending). A second circuit fault is planted in a block that is still simulated from its schematic: the timer capacitor C1 of the blank cell typed as 12.5 x 12.5 um in place of 25 x 25 um. It is aimed at the short blank_delay bench, where it gives a window of 4.09 to 4.44 us at tt against the row's 8 us minimum (signoff sim of a patched copy).

Supplies of kept cells in the stock flow
----------------------------------------

chopgen's cells are marked dont_touch in the flow, so that the layout holds exactly the netlist that the analog benches simulate. In the first run the flow's global_connect then skipped every marked cell (ODB-0383), and the routed block had no cell on VDD or VSS while the router still reported no violation. flow/orfs/keep_netlist.tcl now connects the supplies before it marks the cells, and flow/chopgen_flow.py fails unless the routed block holds the netlist's 44 cells with every supply pin connected.

Clock tree of the hand-placed inverters
---------------------------------------

The flops are clocked by clk_n and clk_buf, the outputs of two hand-placed inverters. The stock clock tree builder took clk_n as a clock net and tried to rewire the kept inverter u_clk_buf, which stopped the flow (ODB-0370). The tree builder is now given the clk net alone (CTS_ARGS), where it finds one sink and builds nothing, so the clock reaches the six flops through the inverters as drawn in the RTL. The routed hold slack at the fast corner with the 5% derate is 0.14 ns on the settling chain.

Slow clock edges in the flow
----------------------------

The constraints give clk the benches' 20 ns edges. That is beyond the kit Liberty's 2.51 ns maximum transition, so the flow reports a slew violation on u_clk_inv/A and extrapolates that cell's delay. This is intended, because the input inverter squares up the clock for both phase gates and the run flop, and its real delay is simulated in ngspice. The violation is not a routing violation and is not part of any row.

Zero-delay loop in the logic testbench
--------------------------------------

The kit's Verilog models have no delays, so a fault that gates both phases from the same clock line makes the non-overlap loop toggle without end inside one time step, and vvp never returns. The testbench counts the changes of the phase lines in each time step, and after 100 it records a failure, forces the lines low to break the loop, prints its counts and stops. Because the gates have no delay, the testbench cannot see the non-overlap gap or a missing interlock (a phase gate whose third input is tied high passes it). The nonoverlap row measures both on the transistors.
