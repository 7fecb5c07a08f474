Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was raised later from the plan and the specification alone. Each finding is kept here with the test or run that covers it. The figures that these benches print at every corner are in the README's table of results, with the run that made them.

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
     - The common-mode reference is a replica of the output NMOS stack fed from ibias plus an rppd drop, referred to vss. The tail has a long channel.
     - supply_step at every corner
   * - R2
     - The input switch resistance and the OTA settling loss change with vdd, so the gain and the demodulated offset move with a supply step.
     - Fails supply step
     - A blanking timer keeps the output chopper open for about 10 us after each clock edge, so the low-pass only sees settled output.
     - supply_step, gain_trim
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
     - A 1 to 3 ns gap from a few delay cells. The other n-well tie is its own bench, so it runs in parallel.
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
     - Open. The benches must read at least 12 ms after chopping starts, or preset the electrode capacitors to their settled voltage and show that they no longer drift. The offset, substrate and supply-step benches do not do this yet.
     - Listed in signoff/pending (electrode_settling)
   * - C2
     - Continuous bounce rectifies in the pseudo-resistors and moves the common level of vgp and vgn over about 70 ms, far longer than a substrate run, so the run measures vg at its reset level.
     - Can hide a tail that cuts off in every bounce trough
     - Open. The substrate bench must start from the vg common level at which the mean current into vgp and vgn is zero with the bounce applied.
     - Listed in signoff/pending (substrate_vg_level)
   * - C3
     - No gain row has the electrode offset at the input, so a low output that clips near its NMOS stack passes every row while the ECG peak is lost.
     - Hides clipping at ss_cold
     - The function bench measures the gain between +15 and +25 mV and between -15 and -25 mV differential, held to the function limits in rows of the project's own configuration. The trimmed-gain bench does not do this yet.
     - function_offset_positive, function_offset_negative; gain_trim listed in signoff/pending (gain_trim_offset)
   * - C4
     - The pin range allowed 50 mV between the inputs, twice what the outputs can carry, and "+20 mV" on each electrode could mean no differential input at all.
     - Clipped ECG in use; benches miss signal-dependent errors
     - The pin table limits the differential input to 25 mV, with each input within agnd +-25 mV. Every bench splits its electrode offset as +10 mV on inp and -10 mV on inn for +20 mV.
     - Pin table; the bench fixture (cliset/fixture.py)
