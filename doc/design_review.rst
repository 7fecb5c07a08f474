Design review
=============

The plan was reviewed before any circuit existed, a second set of cases was raised later from the plan and the specification alone, and the changes after the first cut were reviewed twice more. Each finding is kept here with the test or run that covers it. The figures that these benches print at every corner are in the README's table of results, with the run that made them.

Findings before design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A supply step at ss_cold with +20 mV of electrode offset moved a vdd-referred common-mode reference, the low output's headroom and the tail current, for about 20 uV at the input.
     - Fails supply step
     - The tail has a long channel. The first cut's reference was a replica of the output NMOS stack plus an rppd drop, referred to vss. It was later replaced by the midpoint of both stacks' replicas (V2 below), which moves about 45 mV for a 100 mV step, so supply_step decides between the two.
     - supply_step at every corner
   * - R2
     - The input switch resistance and the OTA settling loss change with vdd, so the gain and the demodulated offset move with a supply step.
     - Fails supply step
     - A blanking timer keeps the output chopper open for about 10 us after each clock edge, so the low-pass only sees settled output.
     - supply_step; gain_trim at its 12 points (make gain-trim, outside CI)
   * - R3
     - A 0.32 V substrate edge left the OTA outputs behind, so the low output fell below its NMOS stack on every rising edge and the dropout demodulated to DC.
     - Fails substrate
     - Each OTA output carries 2.5 pF of MIM to vss, so it follows the supply domain through an edge. The common-mode reference rides vss.
     - substrate at every corner, on the schematic
   * - R4
     - In the bounce trough the input NMOS switch lost its overdrive, and the result depended on the bounce phase against the clock.
     - Fails substrate
     - agnd is 0.20 V, and the substrate bench runs two bounce phases (0 and 250 ns) and prints the worse.
     - substrate
   * - R5
     - Single NMOS sense pairs in the common-mode feedback could not sense an output below about 0.32 V at ss_cold.
     - Does not work at ss_cold
     - An NMOS and a PMOS sense pair on each output, degenerated between split sources.
     - function prints the output common-mode shift (row output_common_mode_shift); stability
   * - R6
     - Reset held the input switches closed and discharged the electrode capacitors, so later benches tested a smaller offset and start-up took 2.4 ms time constants.
     - Benches cannot show their rows
     - In reset the input switches are open and rs ties each Cin bottom plate to agnd.
     - startup, from a supply ramp; supply_step; substrate
   * - R7
     - A before-and-after comparison within one supply-step run read the electrode recovery, 150 times the limit.
     - Bench cannot show its row
     - Every shift is the difference of two runs that differ only in the disturbance.
     - supply_step, substrate
   * - R8
     - A 20 ns non-overlap gap needed about 1,200 logic transistors and put the sign-off run at about 17 CPU-hours.
     - Fails CI time
     - A 1 to 3 ns gap from seven delay cells on each side. The other n-well tie runs outside CI as make well-tie.
     - .ci/run prints its run time
   * - R9
     - The low-pass resistors add about 20 nV/rtHz at the input, which the noise budget had left out.
     - Weakens a margin
     - rhigh is about 2.5 Mohm per side with about 32 pF across the outputs, and the term is in the budget.
     - noise prints rhigh_noise_ratio, the rhigh density in .noise against sqrt(4kTR)
   * - R10
     - The chopped 20 pF inputs present about 2.5 Mohm, so behind 2 x 51 kohm electrodes the gain is about 4% low, which tester-source benches cannot see.
     - Gain in use
     - No change to the rows, because the trim uses a tester source. The datasheet states the input resistance and the loss.
     - function prints input_resistance_mohm and gain_electrode

Cases raised later
------------------

These cases were found by reading the plan and the specification, without simulation. Each is kept with its status in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The electrode model settles with 2.4 ms, and chopper injection into it only starts with chopping, so a reading 1.4 ms after the start sees about half of a true offset or rectified shift.
     - Under-reads offset, substrate and supply step
     - Open. No bench presets the electrode capacitors yet. The substrate and supply-step shifts are differences of two runs whose electrodes move alike, and each run is read from the low-pass input at zero load current (design notes, load-line reading), which does not wait for the electrodes either.
     - Listed in signoff/pending (electrode_settling)
   * - C2
     - Continuous bounce rectifies in the pseudo-resistors and moves the common level of vgp and vgn over about 70 ms, far longer than a substrate run, so the run measures vg at its reset level.
     - Can hide a tail that cuts off in every bounce trough
     - Open. The substrate bench must start from the vg common level at which the mean current into vgp and vgn is zero with the bounce applied, and print the leftover current. It still starts from the reset level.
     - Listed in signoff/pending (substrate_vg_level)
   * - C3
     - No gain row has the electrode offset at the input, so a low output that clips near its NMOS stack passes every row while the ECG peak is lost.
     - Hides clipping at ss_cold
     - The function_offset bench measures the gain between +15 and +25 mV and between -15 and -25 mV differential at code 16, held to the function limits in rows of the project's own configuration. `make gain-offset` measures the same gains at the code that the trim routine chooses at each of the twelve trim points (design notes, gain across the offset at the trim points).
     - function_offset_positive, function_offset_negative; make gain-offset
   * - C4
     - The pin range allowed 50 mV between the inputs, twice what the outputs can carry, and "+20 mV" on each electrode could mean no differential input at all.
     - Clipped ECG in use; benches miss signal-dependent errors
     - The pin table limits the differential input to 25 mV, with each input within agnd +-25 mV. Every bench splits its electrode offset as +10 mV on inp and -10 mV on inn for +20 mV.
     - Pin table; the bench fixture (benches/fixture.sp)

Review of the changes after the first cut
-----------------------------------------

One reviewer read the specification and the changed plan and worked cases against them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - Dropping blanking at ss_cold with +20 mV of offset: the input switch's settling changes by 22 ns under the 100 mV step, 8.8 uV at the input from that term alone.
     - Fails supply_step
     - Blanking stays.
     - supply_step; the blanking timer is in the circuit
   * - R12
     - An output common mode 20 mV under its design value at ss_cold puts the low output inside the NMOS stack at +25 mV.
     - Hides clipping at ss_cold
     - The common-mode reference sits at the middle of the window between the two output stacks (V2).
     - function_offset_positive and function_offset_negative at every corner; benches/blocks/core_tb.sp prints the stack margins
   * - R13
     - With the core extracted, the other n-well tie cannot be made from the same netlist.
     - Mixes views
     - The tie is compared on the schematic at every corner by two study decks with a core of their own, which signoff keeps (design notes, the other n-well tie under signoff). The core was drawn with the pair's well on its source, and `make well-tie` on the tree of commit 4b0f613 gave the smaller shift for that tie at every corner (7.4, 4.6 and -6.8 uV against 9.3, -35.0 and -8.2 uV on vdd).
     - make well-tie
   * - R14
     - gain_trim repeats its code runs at each of its 12 points, 72 to 180 CPU-minutes.
     - Fails CI time
     - Each gain reading is one 1.45 ms run from reset on the event-driven logic, read before and after the input turns from +5 to -5 mV from the low-pass input at zero load current (design notes, load-line reading).
     - gain_trim runs in CI at its twelve points; its run time is in the bench cost table that .ci/run prints
   * - R15
     - A deck that keeps the larger signed value of two bounce phases prints +30 uV where the other phase gave -270 uV.
     - Hides a failing phase
     - Each phase is now a bench and a row of its own (substrate and substrate_late), so neither can hide the other. benches/shift.py still keeps the larger shift by magnitude through cliset.measure.worst where one deck runs both phases (the n-well tie study decks).
     - substrate and substrate_late rows; tests/test_measure.py

Review of the blanking timer and the common-mode reference
----------------------------------------------------------

Before they were rebuilt, both blocks were reviewed from the specification and the changed plan alone, with device figures from the kit's model files and single-device runs. The timer findings assume a trip point set by one threshold. The timer that was built trips near half the supply instead, which changes T1 and T2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A delay set by a threshold over a mirrored current falls at ff_hot while the OTA time constant grows, so 10 time constants at tt become about 5.3 at ff_hot.
     - Fails the 8 time-constant window
     - The ramp inverter is ratioed to trip near half the supply, and every mirror uses unit devices of one finger width, so the delay follows vdd over C/I. The block testbench gave 8.3 to 12.2 us over five corners.
     - benches/blocks/blank_tb.sp at tt, ss_cold, ff_hot and both crossings
   * - T2
     - One ramp reset by the other clock level gives no blanking on the falling edge, and a ramp that runs up and down lags the falling edge by 2.5 times the rising one.
     - Fails the falling edge
     - The ramp charges and discharges from rail to rail, and the trip near half the supply makes both delays about equal (rise 10.2 us, fall 10.0 us at tt).
     - benches/blocks/blank_tb.sp prints rise_delay and fall_delay
   * - T3
     - Without hysteresis a slow ramp can cross its trip point more than once if bounce residue on the ramp exceeds about 8 mV.
     - Weakens substrate
     - No change yet. The ramp capacitor and the inverter both ride vss, so the residue is common to both.
     - substrate at every corner
   * - T4
     - One starved stage into a kit cell draws about 12 pC of crossover charge per edge, 0.3 uA at tt.
     - Over the 0.3 uA budget
     - The ramp inverter is a stack of 4 um channels. The block draws 0.17 to 0.27 uA over five corners.
     - benches/blocks/blank_tb.sp prints block_current
   * - T5
     - Reset kick through the switches' gate-drain capacitance and switch leakage at ff_hot.
     - Holds
     - None needed.
     -
   * - V1
     - vg equals the output common mode, so at ss_cold 1.08 V the output swing wants at least 0.45 V and the input pair's tail in the bounce trough wants at most 0.43 V.
     - The tail leaves saturation in the bounce trough at ss_cold
     - The plan accepts a brief loss of tail saturation in the trough as a common-mode event inside the chopped domain. The suggested fix, a separate vg reference, would leave the OTA without DC feedback, so it was not taken. The tail's source-drain margin at the operating point is 94 mV at ss_cold in the core testbench.
     - substrate at every corner
   * - V2
     - The swing allowance was an absolute rppd drop above an NMOS replica, with 10 mV of margin against the rppd corners.
     - Fails the OTA's swing at ff_hot
     - The reference is the midpoint of a PMOS-stack and an NMOS-stack replica. The output common mode went from 0.344 V to 0.652 V at ff_hot in the core testbench. The OTA's own window is still short of 0.5 V at ss_cold (design notes).
     - benches/blocks/core_tb.sp; function_offset rows
   * - V3
     - The outputs follow vss only by Cout over Cout plus Cfb, about 0.7, so the low output comes 40 to 70 mV nearer its stack during bounce.
     - Weakens substrate
     - No change yet.
     - substrate at every corner
   * - V4
     - Reference current and area.
     - Holds
     - None needed.
     -

Review of the blanking switches and the regulated pseudo-resistors
------------------------------------------------------------------

After both were built, one reviewer read the specification, the changed plan and the two design-note entries that describe them (blanking timer; pseudo-resistors and the input pair's gate current), and no circuit or bench. The reviewer's figures come from single-device ngspice decks at tt, ss_cold, ff_hot and the two supply crossings, which are not kept in the project. Switch figures were given per um of width. The blanking gate as built is 0.5 um NMOS and 1 um PMOS at 0.13 um, and the reviewer did not know the string's diode size and mirror ratio, which the entry did not state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - Charge of the blanking gate into rhigh and the MIM at the end of each window, level-dependent, with +20 mV on the electrodes.
     - Holds
     - About 4 uV per um at the outputs, a gain term of 0.001% per um.
     - offset; function at every corner
   * - B2
     - The gate swing follows vdd, so the injected charge moves with a supply step.
     - Holds
     - 0.07 uV per um at the input for 100 mV.
     - supply_step at every corner
   * - B3
     - Leakage of the open gate at ff_hot while the bounce lifts its gate with vss.
     - Holds
     - 0.4 uV per um at the input, taking the OTA side to follow vss fully.
     - substrate at every corner
   * - B4
     - The closed gate rectifies the bounce where one device carries the level at ss_cold, and more so as it narrows.
     - Holds for 0.3 um and wider
     - Both devices are at least 0.5 um wide.
     - substrate at every corner
   * - B5
     - A window of 8 us is only 5.7 to 6.7 closed-loop time constants, and the window figures were not on record.
     - Weakens function
     - The timer was rebuilt with ramped gate lines, and chop_out_tb's window is 9.03 to 13.13 us at tt, ss_cold, ff_hot and the four crossings, beyond 8 closed-loop time constants wherever the core testbench gave them (design notes, blanking timer). The blank_delay row's 8 us floor was not raised.
     - blank_delay at every corner; block testbenches at the crossings
   * - B6
     - The two gate lines return at different times and each output reconnects on the earlier line at ss_cold, so the window that counts is up to 2.4 us shorter than the one measured, which could give 5 to 9 uV with a supply step.
     - Weakens supply_step
     - The timer now drives each gate of each pair on its own ramped line, and blank_delay times the switch itself, from the clk edge until its output follows its input within 10%, so the first line that turns it on ends the window (design notes, blanking timer).
     - blank_delay at every corner; supply_step at every corner
   * - B7
     - The q lines and the opening of the gate race at the clk edge.
     - Holds
     - 0.010 to 0.025% of gain with a fixed sign.
     - function at every corner
   * - B8
     - The slewing gate lines can cross the switch threshold more than once under bounce.
     - Holds
     - At most 0.63 uV per um at the input.
     - substrate at every corner, both bounce phases
   * - B9
     - Start-up from reset with the gate's first windows inside reset.
     - Holds
     - The q lines are low through reset and four clk periods.
     - startup at every corner
   * - P1
     - The 5 x 12/1.6 um pair adds about 25 nV/rtHz at ff_hot, and the rest of the amplifier comes to 55.8 nV/rtHz, so the pair alone cannot bring the noise under 70 nV/rtHz.
     - Fails noise at ff_hot
     - Open. The design notes (noise at ff_hot) record three attempts.
     - noise at every corner; signoff/pending (noise)
   * - P2
     - The string as the design-note entry describes it gives 11 to 13 Gohm and saturates at 4 to 5 pA, under the pair's gate current, which disagrees with the entry's 3.4 to 3.6 Gohm.
     - Fails function if built as described
     - Open. The entry is to state the string's diode size, mirror ratio and well ties, and the capnet testbench is to sweep the string's current to twice the worst gate current.
     - signoff/pending (design_review_changes)
   * - P3
     - At ff_hot the string's bias diode sits 44 mV from zero gate drive, so leakage sets much of its conductance.
     - Weakens function at ff_hot
     - Open.
     - signoff/pending (design_review_changes)
   * - P4
     - vg within 32 mV of the output common mode leaves the tail 49 to 87 mV in the bounce trough at ss_cold.
     - Weakens substrate at ss_cold
     - Open, with the output common mode at ss_cold.
     - substrate at ss_cold; signoff/pending (pseudo_resistors, output_common_mode)
   * - P5
     - vg is known only at the phase-one operating point, without the hold's sampling pedestal.
     - Weakens function and substrate
     - Open.
     - signoff/pending (design_review_changes)
   * - P6
     - Bounce locked to the clock leaves a DC error on the sampled average, which reaches vg over 66 ms or more, far past the substrate bench's reading.
     - Weakens substrate
     - Open.
     - signoff/pending (design_review_changes)
   * - P7
     - The sampling pedestal follows the supply step.
     - Holds
     - About 2.4 mV per um on vg's common mode, inside the chopped domain.
     - supply_step at every corner
   * - P8
     - Noise of the strings near 10 kHz.
     - Holds
     - 4.7 nV/rtHz differential, 0.4% of the noise power at ff_hot.
     - noise at every corner
   * - P9
     - The hold starts from what the supply ramp leaves.
     - Holds
     - It converges with 1.93 ms, and the startup row reads the differential output.
     - startup at every corner

The reviewer did not simulate the OTA, its loop or the whole amplifier, ran no mismatch, and did not check the capnet q-driven timers or the 1/192 current split at picoampere levels.

Review of the drawn design and of the bench cost
------------------------------------------------

One reviewer read the landed netlists, benches and notes of commit 9cce8c4 and ran the noise bench, per-device noise and OTA operating points at each corner (D1 to D5). A second reviewer read the plan's change to the OTA and the bench-cost work and worked the loops and budgets by hand (D6 to D10). The OTA's redesign takes up D1, D2, D3, D5, D6, D7 and D10, and they are open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Noise at 10 kHz is 62 nV/rtHz at tt and 73.2 at ff_hot, the input pair's power 62% flicker, and the folding sinks out-gain the pair.
     - Fails noise at ff_hot
     - Met with the rebuilt output stacks (D11): 62.9, 60.4 and 68.2 nV/rtHz at tt, ss_cold and ff_hot in the CI run of commit 990a5a9.
     - noise at every corner; signoff/pending
   * - D2
     - At 1.08 V the folded stage's stacks leave 0.53 V for 0.50 V of swing, and its biases come from resistor drops that do not track vdsat.
     - Fails supply_step, hides clipping
     - Partly met (D11): the biases now track vdsat, and the stacks hold the electrode offset's swing; at +-0.25 V the gain is still under 90 dB at ss_cold (ota_swing_gain).
     - benches/blocks/core_tb.sp prints the stack margins; signoff/pending (ota_swing_gain)
   * - D3
     - The kit's Magic rules extract no n-well junction, so the pair's well is missing from the extracted core.
     - Weakens substrate and supply_step
     - Open, with the OTA's redesign and redraw.
     - Not yet covered
   * - D4
     - supply_step reads 0.1 to 0.4 ms after its step while the vg common level, the holds and the electrodes are still moving.
     - Can pass supply_step for the wrong reason
     - Partly met. The holds no longer matter, because each run is read from the low-pass input at zero load current (design notes, load-line reading). The vg common level and the electrodes are not preset, and no leftover current is printed.
     - supply_step at every corner; signoff/pending (electrode_settling, slow_node_presets)
   * - D5
     - The pseudo-resistor strings ride vss while vg is clean, so they rectify the bounce.
     - Can fail substrate
     - Open, with the OTA's redesign.
     - Not yet covered
   * - D6
     - Miller capacitors sized for the chopping loop leave the reset loop and the common-mode loop short of 45 degrees.
     - Fails stability_reset in the new OTA
     - Open, with the OTA's redesign.
     - stability and stability_reset at every corner
   * - D7
     - Sinks of 3.5 uA cut off a cascode at every chopper edge above about 15 mV of offset, and the noise budget was not built from the measured terms.
     - Fails function_offset and noise in the new OTA
     - Open, with the OTA's redesign.
     - function_offset and noise at every corner
   * - D8
     - Twelve bounced runs, gain_trim and start-up add up to about 19,000 CPU-s, with no target for the bounced millisecond.
     - Fails CI time
     - The bounce now covers only 0.35 ms of each run, the read window and 50 us before it. gain_trim runs in CI. .ci/run prints every bench's time from its own run (design notes, bench cost table). The other tie and the 15 to 25 mV gain at the twelve trim points are make targets with recorded tables.
     - Bench cost table; make well-tie; make gain-offset
   * - D9
     - With co-simulated flops the delay cells have no delay and the bridges add 1 ns, a gain comparison cannot see the injection that sets the offset, and a preset 20 mV off drifts too slowly to be seen.
     - Can hide offset and supply_step errors
     - Only the flops are event-driven, and the delay cells and line drivers stay on transistors (design notes, event-driven flops). `make views` compares the two views on gain, one offset seed and supply_step at every corner (design notes, logic views compared). No slow node is preset.
     - make views; function_logic at tt
   * - D10
     - The larger pair's well would be drawn with a tie that no run has compared, a class-A output stage can rectify the bounce, and the bench-cost checks would be validated on a core about to be replaced.
     - Can fail substrate in the new OTA
     - Open, with the OTA's redesign. The bench-cost checks must be rerun on the new core.
     - Not yet covered
   * - D11
     - Trimmed gain on 20 mV of offset fell 2.7% low at ff, 70 C, 1.08 V: output stacks left saturation.
     - Fails gain_trimmed
     - Stacks and biases rebuilt (design notes, output headroom at a hot, low supply).
     - gain_trim, both offsets, twelve points
