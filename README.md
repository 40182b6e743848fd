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

RESULTS_TABLE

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
