# Nensign

Nensign is a charge-domain material-labeling macro for IHP SG13G2. Each clock it takes the eight spectral-band voltages of one pixel and returns four material flags, one decision per clock at 200 MS/s. The labels are computed by the C-matrix technique (Kabasawa, Miyanaga and Yoshida, "An Analog Design of a Clustering System and its Statistical Analysis", section 3.2): signed weights from -3 to +3 are stored as counts of unit MIM capacitors, each flag owns a pair of floating nodes that collect its positive and negative weights, and a dynamic comparator takes the sign of the dot product of the weights with (VIN - VCM).

```
 VIN0..7 --> band_switch x8 --B0..B7-->+
 VCM ------> (bootstrapped VIN gate,   |
              boosted VCM gates)       v
 TVT --> test_mux --T-------------> matrix (200 cap_cmim) --P0..3, N0..3--> core (drawn)
 TEST -->                                                                   (comparator x4, NAND latch x4,
 CLK --> phase_gen --CMP, CMPB, RST, EVAL--> gate_boost --boosted lines-->   equalizer x4, reset_switch x8,
 VRST ------------------------------------------------------------------->   completion detect) --> FLAG0..3
                  ^------------------------------- DONE -----------------------------'
```

Each comparator output drives one minimum inverter, and the inverters set a NAND latch and an XOR that tells that the comparator has decided. Each latch is cleared from the rise of CMP until its comparator has decided, and a set wins over the clear, so only a rising flag waits for the decision. The four XORs joined over the slices end the hold: CMP falls and RST rises once every flag is latched, with a kit delay chain as a time-out. The nodes are reset by one equalizing switch a flag and a switch to VRST a node, all on one boosted line. Each band's input gate is a bootstrapped NMOS whose gate sits about VDD above the input.

## Results

The core is drawn (make layout) and every bench of signoff/nensign.toml simulates its extraction; the rest of the macro is the schematic with estimated wire loads. Figures marked "CI" come from the CI run of 2026-12-25 started at 01:00 UTC on commit 1a6f09a (`.ci/run` in a fresh clone with an empty HOME on 8 cores: exit 0, 199 pytest cases passed, SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/nensign.toml with every failure on signoff/pending and the three planted faults of that configuration caught, 2,233 s of wall time). The CI run started at 02:44 UTC on commit d532d9f, which changes the documents, the rate sweep and how the macro and recovery benches share their flag reading, gave the same 41 figures of signoff/nensign.toml to the last digit and the same verdicts. That commit takes the band select and VCMP from an inverter on the hold cell's holdb and drops the delay cell in front of VCMP (doc/design_notes.rst, Plates left off VCM after a time-out). Figures marked "CI of 12-24" come from the CI run of 2026-12-24 started at 15:09 UTC on the design before that change. Figures marked "sim" come from `signoff sim` runs of one bench at one corner, of the design named beside them. "Schematic core" marks a figure with the core's schematic, run on 2026-12-23.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typical, flags correct at 200 MS/s | at least 256 | 256 (CI) | typical | met |
| function_corners, flags correct at 200 MS/s | at least 256 | 256 at every corner (CI) | typical, slow, slow_cold, fast | met (231 at slow on 2026-12-23, before the early latch clear) |
| decision_time, CMP to latched flag with 2 mV | at most 0.9 ns | 0.675 ns (dcm = -0.2, CI) | slow | met |
| clk_to_flag, CLK pin to latched flag with 2 mV (project row) | at most 0.9 ns | 0.875 ns (dcm = -0.2, CI) | slow | met (1.018 ns on 2026-12-23, before the early latch clear) |
| flag_hold, CLK pin to the first move of a flag (project row) | at least 0.2 ns | 0.268 ns (CI) | fast | met |
| hold_margin, flag latched to the fall of CMP (project row) | at least 0 | 0.287 ns (CI) | fast | met (0.283 ns, CI of 12-24) |
| timeout_others, other flags with one comparator balanced (project row) | at least 12 | 12 at every corner (CI) | typical, slow, slow_cold, fast | met |
| timeout_acted, conversions ended by the time-out (project row) | at least 4 | 4 (CI) | slow_cold | met |
| timeout_recovery, flags correct with every hold ended by the time-out, full-scale vectors each followed by one 0.50 to 0.55 units from zero (project row) | at least 96 | 96, 96 (CI); plate residue at the float 0.027, 0.036 units (CI) | slow, slow_cold | met (94, 95 and 0.547, 0.417 units on the design of 12-24, sim) |
| threshold_3sigma_flag0 to flag3, mean +/- 3 sigma of 30 samples | +/- 0.25 units | 1.53, 1.32, 1.30, 1.18 (CI) | typical | missed, pending (1.34, 1.46, 1.57, 1.41, CI of 12-24, on other mismatch draws; with the same draws the change of phase_gen moves no figure, sim; 0.77, 0.71, 0.73, 0.69 with the schematic core) |
| comparator_offset, one comparator's sigma (project row) | at most 0.057 units | 0.465 units, 15.3 mV (CI, comparator 0 of the drawn core) | typical | missed, pending (0.354 units, CI of 12-24, on other mismatch draws; with the same draws the change of phase_gen moves it by 0.0002 units, sim) |
| comparator_offset_mean, mean of the same samples (project row) | +/- 0.3 mV | -4.92 mV (CI; -4.88 mV, CI of 12-24; -0.57 mV without mismatch on the design of 12-24, sim) | typical | missed, pending |
| test_trip, test-mode trip against normal-mode threshold | at most 0.05 units | 0.00 for every flag (CI) | typical | met |
| test_gain, test path against a band unit (project row) | 0.98 to 1.02 | 0.9999 to 1.0000 (CI) | typical | met |
| power, VDD at 200 MS/s | at most 0.8 mW | 0.995 mW (CI) | typical | missed, pending (0.998 mW, CI of 12-24; 0.847 mW with the schematic core) |
| input_charge, from the eight VIN pins | reported | 0.429 pC a conversion (CI) | typical | reported (0.500 pC, CI of 12-24) |
| function_250, flags correct at 250 MS/s (stretch) | at least 256 | 250, 243 (CI) | slow, slow_cold | missed (199, 195, CI of 12-24; 256 at fast, sim of 1a6f09a) |
| threshold stretch rows | +/- 0.15 units | as above | typical | missed |
| switch_ron, band switch R_on from 0.2 to 1.0 V | at most 500 ohm | 317 ohm (CI) | slow_cold | met |
| switch_residual, band residual after a full-scale vector | reported | 0.045 units (CI) | slow_cold | reported (0.073 units, CI of 12-24) |
| t_line_mv, test line off VCM during evaluation, 0.4 V on every band | printed by the switch bench | 55.0 mV (spike at the start of evaluation, CI) | slow_cold | printed, no row |
| kickback_normal, kickback_test, k per unit of weight imbalance | +/- 0.0025 | 0.0020, 0.0018 (CI) | typical | met |
| float_droop, differential droop over 2.5 ns | +/- 0.3 mV | 0.0005 mV (CI) | slow | met |
| stress_vgs, stress_vgd, gate stress on boosted nets, full-scale reversals (project rows) | at most 1.65 V | 1.575 V, 1.572 V (test line switch, CI) | fast | met |
| stress_vgs_hot_low, stress_vgd_hot_low (project rows) | at most 1.65 V | 1.250 V, 1.249 V (CI) | ff, 1.08 V, 125 C | met |
| core DRC and LVS (signoff/core.toml) | zero errors, match | 0, match | | met |
| core area (signoff/core.toml) | | 96.0 x 54.2 um, 5201 um2 | | |
| model_agreement, model against transistors, each flag's threshold | at most 0.03 units | 0.010 units (model bench, CI) | typical | met |
| controller_bench, controller counts against the model's tally | 0 failures | 0 (CI) | model at typical | met |
| controller_reset, unknown outputs after reset (Icarus) | 0 | 0 (CI) | | met |
| flow_slack, worst setup and hold slack of the routed controller with a 5 % derate | at least 0 | 0.180 ns, hold at slow (CI) | slow and fast | met |
| flow_routed, route violations | 0 | 0 (CI) | | met |

VDD energy a conversion, by block, printed by the macro bench with every block group of the top cell on a supply of its own (typical, drawn core, CI):

| Block | pJ |
|---|---|
| core: comparators, latches and completion detect | 2.44 |
| reset line booster | 0.59 |
| band and test line boosters | 0.41 |
| bootstrapped band gates | 0.39 |
| test_mux | 0.26 |
| phase_gen | 0.88 (0.90, CI of 12-24) |
| total | 4.98 (0.995 mW) |

The planted faults are caught: P and N swapped at the comparator of flag 2 in both the schematic and the drawn core (timeout_others, 8 of 12 flags at fast, and decision_time reads 2.5 ns), and a missing via at one input device's gate (LVS of signoff/core.toml). Two more faults were caught by the model and controller benches in copies of the tree while they were built: one weight unit of flag 0 written on band 4 in place of band 3 moves the transistor threshold and not the model's (threshold_gap_units 0.070), and a conversion counter that ends at 255 gives 24 failures on the controller bench. The width fault of one comparator input device is not built, because the threshold rows it is aimed at are open. The datasheet is doc/datasheet.rst, and the recorded clock-rate sweep is doc/rate_sweep.rst. The corner crossings are in doc/design_notes.rst, the open rows with their best figures and reasons in signoff/pending, and the design failures met in doc/design_notes.rst.

![core layout](doc/core_layout.png) ![comparator slice](doc/core_slice.png)

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN0 to VIN7 | input | VCM +/- 0.4 V | band voltages, stable from CLK fall until CLK rise + 1.2 ns |
| VCM | reference | 0.6 V | bottom-plate reference |
| VRST | reference | 0.85 V | node reset level |
| TVT | input | VCM +/- 0.4 V | test voltage, stable in the same window as VIN |
| TEST | input | logic | static, high selects test mode |
| CLK | input | logic, 50 % duty | 200 MHz |
| FLAG0 to FLAG3 | output | logic | flags, valid from CLK rise + 0.9 ns (0.875 ns measured worst, slow, drawn core, 2 mV between the nodes) to the next CLK rise + 0.2 ns (a flag first moves 0.268 ns after CLK at fast). The flags of the first conversion after power-up are invalid, because its nodes have not been reset. |
| VDD, VSS | supply | 1.08 to 1.32 V | |

FLAGt is high when the dot product of row t of the weight matrix with (VIN - VCM) is positive. With TEST high the bands are held at VCM and the P node's test unit follows TVT, so the trip point TVT - VCM in volts is the flag's threshold error in units.

## Building and testing

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, a Python with the klayout module (`$PYTHON_EXE`, else python3) for the layout, Icarus Verilog 13 for the model and the controller's benches, Yosys, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` for the controller's flow, and `signoff`, the project's sign-off tool. The plotting scripts under doc/ and model/ need matplotlib, which CI does not use. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which `make test` prints at the end.

| Command | What it does |
|---|---|
| `make netlist W=weights/ref.toml` | writes build/netlist/matrix.spice from a weight file |
| `make layout` | draws the core into build/layout/core.gds with layout/core.py (the GDS is never committed) |
| `make sim CORNER=slow` | runs the whole macro on the 64 reference vectors at one corner (typical, slow, slow_cold, fast) |
| `make crossings` | runs each block's shortest bench at the corner crossings of benches/crossings.toml, outside CI, into build/crossings |
| `make model-params CORNER=typical` | runs the model bench's block simulations at one corner and writes build/model/params_CORNER.svh and build/model/weights.svh |
| `make model-check` | 10,000 seeded vectors through the model in Icarus, flag error rate against margin in build/model and doc/flag_error_rate.png |
| `make controller` | the controller's bench and reset test around the model, and its scan files |
| `make flow` | the controller through the kit's stock OpenROAD flow in `$FLOW_HOME`, into build/flow |
| `make tester` | the controller around the model in test mode with TVT stepped both ways, then the error-function fit of each flag's counts |
| `make rate-sweep` | the macro from 150 to 300 MS/s at typical and the slowest crossing, outside CI, recorded in doc/rate_sweep.rst |
| `make reference-sweep` | the macro with VCM or VRST behind a larger source resistance, outside CI, recorded in doc/reference_sweep.rst |
| `make test` | builds from source, runs pytest and make model-params, runs `signoff run` on each configuration in signoff/, prints each bench's core-seconds (doc/ci_time.py) and signoff/pending |

CI runs `.ci/run`, which installs what it uses and runs `make test`.

## CI time

The latest CI run, of 2026-12-25 started at 02:44 UTC on commit d532d9f on a clean clone on 8 cores with nothing else of this project running, exited 0 with the same verdicts and figures as the run before it and took 2,074 s of wall time and 14,157 core-seconds, about 7,080 s on 2 cores at that speed. Both are over the aims of 1,800 s and about 12,000, so ci_time is on the pending list. The run before it, of 2026-12-25 started at 01:00 UTC on commit 1a6f09a, on the same machine alone, exited 0 (199 pytest cases passed, SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/nensign.toml with every failure on signoff/pending and 3 of 3 faults caught) and took 2,233 s of wall time (`ci: wall time` in its log) and 14,946 core-seconds, against the same aims; at that speed a 2-core machine would need about 7,470 s, over CI's limit of 7,200 s. The recovery bench is new and takes 399 to 484 core-seconds. In the run of 01:00 the rest took 14,462 against 12,306 in the CI run of 2026-12-24 at 15:09, and the two runs of 2026-12-25, on nearly the same design, differ by 789 core-seconds. The controller's flow, which simulates nothing of the macro, took 154 core-seconds against 125, and benches whose decks and run counts did not change, and whose circuit differs only by phase_gen's two gates, took 7 to 17 % more (mismatch 2,833 against 2,643, trip 1,720 against 1,468, kick-back 657 against 566), so most of the rise is this machine's speed on the day; no run was repeated to separate the two.

The table is what `make test` printed at its end: the runs of each bench and fault and their core-seconds, each run's length from its command file to the end of its log (doc/ci_time.py). Every run is one ngspice process on one thread, except the model bench's decks, which run four at a time and are counted deck by deck, and the flow, which runs OpenROAD on two threads and is counted by its length. A run's length also counts its waits for a core, so for a run on one thread it is at least its processor time. sim-typical is make model-params. The last two columns are the CI runs of 2026-12-25 at 01:00 and of 2026-12-24 at 15:09.

| Configuration | Bench or fault | Runs | Core-seconds, run of 02:44 | Run of 01:00 | Run of 12-24 15:09 |
|---|---|---|---|---|---|
| sim-typical | spec/model | 1 | 227 | 251 | 176 |
| core | faults/missing_via | 1 | 2 | 1 | 1 |
| core | spec/decision | 12 | 709 | 711 | 555 |
| nensign | faults/controller_counter | 1 | 2 | 3 | 2 |
| nensign | faults/matrix_writer_band | 1 | 196 | 285 | 174 |
| nensign | faults/swap_pn | 4 | 205 | 294 | 158 |
| nensign | spec/controller | 1 | 3 | 3 | 3 |
| nensign | spec/decision | 12 | 644 | 665 | 582 |
| nensign | spec/droop | 1 | 14 | 11 | 10 |
| nensign | spec/flow | 1 | 140 | 154 | 125 |
| nensign | spec/kickback | 2 | 616 | 657 | 566 |
| nensign | spec/macro | 6 | 3503 | 3530 | 3214 |
| nensign | spec/mismatch | 30 | 3006 | 2833 | 2643 |
| nensign | spec/model | 1 | 295 | 305 | 313 |
| nensign | spec/offset | 30 | 1746 | 2058 | 1568 |
| nensign | spec/recovery | 2 | 399 | 484 | none |
| nensign | spec/stress | 2 | 307 | 320 | 260 |
| nensign | spec/switch | 1 | 347 | 375 | 318 |
| nensign | spec/timeout | 4 | 220 | 286 | 170 |
| nensign | spec/trip | 4 | 1578 | 1720 | 1468 |
| all |  | 117 | 14157 | 14946 | 12306 |

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top nensign.spice |
| layout/ | the script that draws the core, and the one that makes its pictures in doc/ |
| weights/ | the reference matrix and its seeded generator |
| netlist/ | the matrix writer |
| benches/ | ngspice decks, the macro, search, offset, stress and recovery benches, the stimulus writer and the crossing corners |
| tests/ | pytest, the reference, stress and recovery vectors with their generators (tests/cases) and planted faults (tests/faults) |
| signoff/ | the configurations (nensign.toml for the macro, core.toml for the drawn core), the locked limits and the pending list |
| model/ | the real-number model, its weight include writer and the error-rate check |
| rtl/ | the scan controller |
| tb/ | the controller's testbench, reset test and scan-file bench, around the model |
| flow/ | the controller's OpenROAD flow: configuration, constraints and reports |
| tester/ | the Python tester: scan-file reader, TVT steps and error-function fit |
| doc/ | datasheet, design review, design notes, rate and reference sweeps, the plots, and the CI time table's script |
