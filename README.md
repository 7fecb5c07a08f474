# Cliset

Cliset is a hard macro on IHP SG13G2 for the electrode front end of a wearable ECG chip. It is a chopper-stabilised, capacitively coupled instrumentation amplifier with a gain of 20 V/V, trimmed in production to within 1% by a 5-bit code on pins. It sits beside the chip's baseband logic, so its supplies and every bulk are referred to the substrate (vss), its signals to a clean analog ground (agnd), and every n-well is tied so that all terminals of a device see the same disturbance. It uses sg13_lv devices only, at 1.08 to 1.32 V and 0 to 70 C.

```
 inp ──┐                                        ┌── Cfb + trim + pseudo-R + reset ──┐
       ├─ input chopper ─ Cin ─┬─ vgp ─┐        │                                   │
 inn ──┘  (chop_in)            └─ vgn ─┴─ OTA ──┴─ oap/oan ─ output chopper ─ rhigh ─┴─ outp/outn
                                 (capnet)  │ (ota) │             (chop_out)   + cap_cmim
                                           └─ CMFB and common-mode reference (cmfb)
 clk ─ blanking timer (blank) ─ pass, passb ─ blanking switches in chop_out
 clk, rst_n, trim[4:0] ─ chopgen (logic) ─ p1 p2 q1 q2 rs tr (and complements)
```

The input chopper moves the electrode signal to 10 kHz, 20 pF input capacitors couple it into the OTA's virtual grounds, and 1 pF of feedback capacitance with its trim sets the gain. The output chopper brings the signal back to baseband into a 1 kHz rhigh and MIM low-pass. A switch in each output between the two stays open for 9 to 14 us after each clock edge, so the low-pass sees only settled output.

## Results

<!-- results: written by scripts/results_table.py -->

Figures from the CI run of commit 5aa77bf (.ci/run in a fresh clone with ../shared beside it, 2026-12-25), whose spec check ended in error with 21 of 25 items passed, with the core (the OTA and its common-mode feedback) as extracted from its layout and the other blocks on their schematics. A dash is a run that gave no value, and a blank is a corner that the row does not visit. Rows with several points show the one nearest a limit, and rows over mismatch samples show |mean| + 3 sigma.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| gain_trimmed | -1.0 to 1.0 | % | 0.0963 | -0.4591 | -0.0723 | met |
| offset | -20 to 20 | uV | 1.204 |  |  | met |
| noise | at most 70 | nV/rtHz | 62.94 | 60.38 | 68.15 | met |
| noise_stretch | at most 40 | nV/rtHz | 62.94 |  |  | unmet, stretch |
| substrate | -100 to 100 | uV | 3.269 | -8.474 | -2.652 | met |
| supply_step | -10 to 10 | uV | 0.06594 | -4.983 | -0.2664 | met |
| supply_current | at most 16 | uA | 13.57 |  |  | met |
| function_typical | 19.1 to 20.9 | V/V | 19.99 |  |  | met |
| function | 19.1 to 20.9 | V/V | 19.99 | 19.99 | 19.98 | met |
| stability_differential | at least 60 | deg | 106.3 | 96.82 | 106 | met |
| stability_common_mode | at least 45 | deg | 76.38 | 68.07 | 69.91 | met |
| startup | at most 5 | ms | 1.668 | 2.086 | 1.296 | met |
| model_gain | -0.3 to 0.3 | % | - | - | - | not measured |
| logic_bench | at most 0 |  | 0 |  |  | met |
| logic_reset | at most 0 |  | 0 |  |  | met |
| flow_setup | at least 0 | ns | 5e+04 |  |  | met |
| flow_hold | at least 0 | ns | 0.1433 |  |  | met |
| flow_routing | at most 0 |  | 0 |  |  | met |
| function_logic | 19.1 to 20.9 | V/V | - |  |  | not measured |
| function_offset_positive | 19.1 to 20.9 | V/V | 19.99 | - | 19.98 | partly measured |
| function_offset_negative | 19.1 to 20.9 | V/V | 19.99 | - | 19.98 | partly measured |
| output_common_mode_shift | -20 to 20 | mV | 3.263 | -16.26 | 1.191 | met |
| substrate_late | -100 to 100 | uV | 3.291 | -11.1 | -2.909 | met |
| stability_reset | at least 45 | deg | 83.2 | 77.67 | 85.56 | met |
| blank_delay | 8 to 15 | us | 10.58 | 10.36 | 10.69 | met |
| nonoverlap_gap | 1 to 3 | ns | 1.652 | 2.493 | 1.223 | met |

<!-- end of results -->

## Status

The whole amplifier is built, and its core (the OTA with its common-mode feedback) is drawn in Magic, passes the kit's DRC deck and LVS, and is simulated as extracted in every whole-amplifier bench. `doc/function_tt.png` shows the +25 mV transient of the function bench at tt (written by `scripts/plot_function.py` from the bench's output file of a named run). The loop benches open the loops on the schematics of the OTA and the common-mode feedback, because the extracted core has no inner break. The output chopper is blanked by two gate pairs in each output, driven by four gate lines that ramp on MIM capacitors from unit mirrors of ibias. Every n-well junction outside the core is a linear capacitor from the kit's junction data, and every bench is a plain ngspice deck on one shared fixture with one solver setting. The noise and loop decks hold the switch lines in phase 1, and `benches/phase_one_run.py` gives their operating point a first guess from the same netlist in reset (design notes, phase-one operating point).

The long whole-amplifier benches run chopgen with its six flops on XSPICE's event-driven flop and every other cell on the kit's transistors (`build/chopgen/chopgen_event.spice`, written by `flow/event_view.py`). The supply-current, non-overlap and substrate benches and one function run at tt keep chopgen whole. The kit's MOS model has no voltage limiting, and a time step that spans a switching cascade ends in NaN, so the benches place time points where the logic switches after each clock edge (`benches/edges_gates.sp` and `benches/edges_flops.sp`). Outputs are read from the low-pass input while a blanking switch conducts, at zero load current, which settles within each half period, and not from the slow low-pass output (design notes, load-line reading).

Rows still open are listed with their reasons in `signoff/pending`. With the OTA's output stacks rebuilt, the trimmed gain holds its 1% on the small signal and on both electrode offsets at all twelve trim points, and the noise and the supply step are met at every corner (design notes, output headroom at a hot, low supply). In the CI run of commit 5aa77bf the whole amplifier's reset-state operating point did not converge for function_logic at tt and function_offset at ss_cold, so those rows have no figure there (design notes, reset operating point on the rebuilt OTA). The CI run's benches cost 34,003 CPU-s against about 12,000, and a chopping millisecond costs 234 CPU-s at tt in the function bench (cpu_s_per_ms, eight runs sharing the machine), against 60. At 70 C and 1.08 V, where the noise row visits no run, the noise bench gives 69.8 nV/rtHz on typical devices and no figure on fast devices, because there vgp and vgn sit 54.6 mV above the output common mode, beyond the bench's 50 mV check (signoff sim of commit 5aa77bf), so the noise row is not shown met there. The substrate and substrate_late figures in the table are the input-referred shift of the low-pass input, read at zero load current early in the bounce, not the outputs' shift over five chopper periods that the specification's row names, and they are not shown to be settled (pending row shift_readings). The output common mode is under the levels table's floor at ss_cold. The Python model and the datasheet are not built yet. The design notes describe each failure met so far, and the design review keeps every finding with the run that covers it.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| inp, inn | input | each within agnd +-25 mV, and at most 25 mV apart | electrode inputs; the input chopper switches the 20 pF input capacitors, so each input draws current from its source, and the gain is stated at the pins: an electrode's source resistance lowers the gain from the electrode's own voltage (the function bench estimates 19.21 V/V behind 51 kohm on each input at tt from the 2.50 Mohm input resistance that it measures, against 19.99 V/V at the pins, CI run of commit 990a5a9) |
| outp, outn | output | common mode 0.43 V at ss_cold to 0.64 V at ff_hot above vss, 0.53 V at tt | filtered differential output; each output comes through about 2.5 Mohm of rhigh and takes a capacitive load only (the benches load each with 2 pF), so a resistive or sampling load divides the gain |
| agnd | input | 0.20 V from the clean ground | analog ground and electrode common level |
| vdd | supply | 1.08 to 1.32 V above vss | analog supply |
| vss | supply | substrate | ground and substrate |
| ibias | input | 1.0 uA sunk | bias current from the chip's reference |
| clk | input | 10 kHz, 50% duty, referred to vss | chopper clock |
| rst_n | input | low is reset | starts the reset sequence |
| trim[4:0] | input | binary, 16 is the centre | feedback trim code |

## Tools

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Yosys, Magic, Python with the klayout module (`PYTHON_EXE`) and the sign-off command `signoff`. `signoff` runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## Use

Run the whole amplifier at typical and plot its output (written to `build/demo/function_tt.png`). Its three 1.05 ms runs and one 0.6 ms run of the reset part alone take about 4 minutes on one core. The committed plot `doc/function_tt.png` is written from a named run by `make function-plot RUN=<run folder>`.

```
make demo
```

Run the tests, which are the Python unit tests followed by `signoff run` on every configuration in `signoff/`:

```
make test
```

`.ci/run` installs what the build needs, builds everything from source and calls `make test`. Each analog block also has a short testbench in `benches/blocks`, which `make blocks` runs at tt with plain ngspice. `make crossings` runs them at the crossings of the ranges (ss at 0 C and 1.32 V, ff at 70 C and 1.08 V, and each end's transistors against the other end's resistors and capacitors), and the design notes record its figures. `make gain-trim` runs the trimmed-gain bench alone at its twelve points, as CI does. `make gain-offset` reads the gain between 15 and 25 mV of both signs at the code chosen at each of the twelve trim points. `make views` runs the function, offset and supply-step benches on both views of chopgen at tt, ss_cold and ff_hot and prints them on one table. `make well-tie` runs the substrate bench on the schematic with the input pair's n-well on its source and on vdd, at tt, ss_cold and ff_hot, and prints both on one table. None of these targets is part of CI, although CI runs the trimmed-gain bench itself through signoff, and the design notes record the tables of the last three. `make logic-bench` runs the Icarus testbench of chopgen on its RTL and on its netlist, and `make chopgen-flow` places and routes chopgen with the stock OpenROAD flow and times it at the slow and fast corners (signoff runs both in CI as the logic and flow benches).

The benches in `benches/` are plain ngspice decks that include `benches/fixture.sp`, which holds the supplies, the substrate resistor, the clock, reset and trim sources, the tester or electrode sources and the output loads. A deck changes the fixture's parameters with `alterparam` and `reset`, so a shift is always the difference of two runs of one deck.

The core (cell core, the OTA with its common-mode feedback) is drawn by `layout/core.tcl` with the kit's Magic device generators. `make layout` writes `build/layout/core.gds`, and `signoff/core.toml` holds it to the kit's DRC deck, to LVS against `cells/core.sch` and to its own bench at every corner. The whole-amplifier configuration simulates the core as extracted from that layout. The picture in `doc/core_layout.png` is made from the GDS as follows.

```
make layout
$PYTHON_EXE scripts/plot_layout.py build/layout/core.gds doc/core_layout.png
```

![core layout](doc/core_layout.png)

The trim routine can be called from a tester script with the gains read at codes 0 and 31:

```
python3 -m cliset.trim 21.004 19.136
```

It prints the code for 20 V/V, or fails with a message for a garbled reading.
