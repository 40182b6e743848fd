# Nensign

Nensign is a charge-domain material-labeling macro for IHP SG13G2. Each clock it takes the eight spectral-band voltages of one pixel and returns four material flags, one decision per clock at 200 MS/s. The labels are computed by the C-matrix technique (Kabasawa, Miyanaga and Yoshida, "An Analog Design of a Clustering System and its Statistical Analysis", section 3.2): signed weights from -3 to +3 are stored as counts of unit MIM capacitors, each flag owns a pair of floating nodes that collect its positive and negative weights, and a dynamic comparator takes the sign of the dot product of the weights with (VIN - VCM).

```
 VIN0..7 --> band_switch x8 --B0..B7-->+
 VCM ------> (VIN gate, VCM gates)     |
                                       v
 TVT --> test_mux --T-------------> matrix (200 cap_cmim) --P0..3, N0..3--> core
 TEST -->                                                                   (comparator x4,
 CLK --> phase_gen --CMP, CMPB, RST, EVAL--> gate_boost --boosted lines-->   sr_latch x4,
 VRST --------------------------------------------------------------------> reset_switch x8) --> FLAG0..3
```

## Results

Every figure below comes from the schematic (blocks as transistors, estimated wire loads, the matrix with estimated parasitics), from the CI run of `signoff run signoff/nensign.toml` on 2026-12-23 unless the row says otherwise. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typical, flags correct at 200 MS/s | at least 256 | 256 | typical | met |
| function_corners, flags correct at 200 MS/s | at least 256 | 256 at every corner | typical, slow, slow_cold, fast | met on the schematic |
| decision_time, CMP to latched flag with 2 mV | at most 0.9 ns | 0.724 ns (worst, dcm = -0.2 V) | slow | met on the schematic |
| threshold_3sigma_flag0 to flag3, mean +/- 3 sigma of 30 samples | +/- 0.25 units | 0.55, 0.67, 0.59, 0.82 | typical | missed, pending |
| test_trip, test-mode trip against normal-mode threshold | at most 0.05 units | 0.01 (flag 1) | typical | met |
| test_gain, test path against a band unit (project row) | 0.98 to 1.02 | 0.9998 to 1.0001 | typical | met |
| power, VDD at 200 MS/s | at most 0.8 mW | 0.904 mW | typical | missed, pending |
| input_charge, from the eight VIN pins | reported | 0.443 pC a conversion | typical | reported |
| function_250, flags correct at 250 MS/s (stretch) | at least 256 | 249 at slow, 256 elsewhere | every corner | missed at slow |
| threshold stretch rows | +/- 0.15 units | as above | typical | missed |
| switch_ron, band switch R_on from 0.2 to 1.0 V (review R1) | at most 500 ohm | 435 ohm | slow_cold | met |
| switch_residual, band residual after a full-scale vector (review R1) | reported | 0.052 units | slow_cold | reported |
| t_line_mv, test line off VCM during evaluation, normal mode, 0.4 V on every band | printed by the switch bench | 32.9 mV (spike at the start of evaluation) | slow_cold | printed, no row |
| kickback_normal, k per unit of weight imbalance (review R2) | +/- 0.0025 | 0.0017 | typical | met |
| kickback_test (review R2) | +/- 0.0025 | 0.0030 | typical | missed, pending (0.0017 in the first cut) |
| float_droop, differential droop over 2.5 ns (review R3) | +/- 0.3 mV | 0.0009 mV | slow | met |
| model_agreement, controller_bench, controller_reset, flow_slack, flow_routed | | not built yet | | pending |

The planted fault (P and N swapped at the comparator of flag 2) is caught by decision_time, which reads 2.5 ns at every corner with it. A conversion of the whole macro takes about 5.5 s of one core at typical (372 s for the 67 conversions of the macro bench, with eight runs sharing eight cores), and a whole CI run takes about 1200 s of wall time on eight cores (1222 s on 2026-12-23). The open rows, with their best figures and reasons, are listed in signoff/pending, and the design failures met so far are described in doc/design_notes.rst. The plots in doc/ are made by doc/plots.py from that run.

![decision time](doc/decision_time.png) ![threshold spread](doc/threshold_spread.png)

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN0 to VIN7 | input | VCM +/- 0.4 V | band voltages, stable from CLK fall until CLK rise + 1.2 ns |
| VCM | reference | 0.6 V | bottom-plate reference |
| VRST | reference | 0.85 V | node reset level |
| TVT | input | VCM +/- 0.4 V | test voltage, stable in the same window as VIN |
| TEST | input | logic | static, high selects test mode |
| CLK | input | logic, 50 % duty | 200 MHz |
| FLAG0 to FLAG3 | output | logic | latched flags, valid from CLK rise + 0.9 ns to the next CLK rise + 0.2 ns |
| VDD, VSS | supply | 1.08 to 1.32 V | |

FLAGt is high when the dot product of row t of the weight matrix with (VIN - VCM) is positive. With TEST high the bands are held at VCM and the P node's test unit follows TVT, so the trip point TVT - VCM in volts is the flag's threshold error in units.

## Building and testing

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which `make test` prints at the end.

| Command | What it does |
|---|---|
| `make netlist W=weights/ref.toml` | writes build/netlist/matrix.spice from a weight file |
| `make sim CORNER=slow` | runs the whole macro on the 64 reference vectors at one corner (typical, slow, slow_cold, fast) |
| `make test` | builds from source, runs pytest, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which installs what it uses and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top nensign.spice |
| weights/ | the reference matrix and its seeded generator |
| netlist/ | the matrix writer |
| benches/ | ngspice decks and the search benches |
| tests/ | pytest, the reference vectors (tests/cases) and planted faults (tests/faults) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
