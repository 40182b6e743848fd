Nensign datasheet
=================

Nensign is a charge-domain material-labeling macro for IHP SG13G2. Each clock it takes the eight spectral-band voltages of one pixel and returns four material flags, one decision per clock at 200 MS/s. The flags are computed by the C-matrix technique (Kabasawa, Miyanaga and Yoshida, "An Analog Design of a Clustering System and its Statistical Analysis", section 3.2). Signed weights from -3 to +3 are stored as counts of cap_cmim units. Each flag owns two floating nodes, P for its positive weights and N for its negative weights, and every node holds 25 units: its weights, one test unit and dummies on VCM. A double-tail dynamic comparator takes the sign of the charge difference between the two nodes.

Operation
---------

From the decision until CLK falls the node tops sit at VRST and the bottom plates at VCM. When CLK falls the tops float, the bottom plates of the weight units move to their band voltages, and each node pair separates by

   V(P) - V(N) = (a / 25) * sum_j w_j (VIN_j - VCM)

where a is the node's attenuation (0.834 on the drawn core at typical). One unit of dot product (one weight times one volt) is therefore 33.4 mV between the nodes. The comparators fire when CLK rises, each output sets a NAND latch through a minimum inverter, and an XOR of the two outputs tells that the comparator has decided. Once all four have decided, the nodes and comparators are reset until CLK falls. A kit delay chain ends the hold if a comparator never decides.

FLAGt is high when the dot product of row t of the weight matrix with (VIN - VCM) is positive. There is no trim. Every error of the matrix, the switches and the comparators is left in the threshold.

Test mode
~~~~~~~~~

With TEST high the bands are held at VCM and the test unit of each P node follows TVT, while the test unit of each N node stays on VCM. The trip point TVT - VCM, in volts, then equals the flag's threshold error in units. The controller counts each flag's ones over 256 conversions, and the tester steps TVT and fits an error function to the counts.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - VIN0 to VIN7
     - input
     - VCM +/- 0.4 V
     - band voltages, stable from CLK fall until CLK rise + 1.2 ns
   * - VCM
     - reference
     - 0.6 V
     - bottom-plate reference
   * - VRST
     - reference
     - 0.85 V
     - node reset level
   * - TVT
     - input
     - VCM +/- 0.4 V
     - test voltage, stable in the same window as VIN
   * - TEST
     - input
     - logic
     - static, high selects test mode
   * - CLK
     - input
     - logic, 50 % duty
     - 200 MHz
   * - FLAG0 to FLAG3
     - output
     - logic
     - flags, valid from CLK rise + 0.9 ns to the next CLK rise + 0.2 ns. The flags of the first conversion after power-up are invalid, because its nodes have not been reset.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     -

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Measured worst
     - Where
   * - CLK pin to latched flag, 2 mV between the nodes, common mode VRST +/- 0.2 V
     - at most 0.9 ns
     - 0.875 ns
     - slow, dcm -0.2 V (0.874 ns at ss with bcs passives at 125 C)
   * - CLK pin to the first move of any flag
     - at least 0.2 ns
     - 0.268 ns
     - fast
   * - CMP to latched flag, 2 mV
     - at most 0.9 ns
     - 0.675 ns
     - slow, dcm -0.2 V

All timing figures are from the decision bench on the extracted core (signoff sim runs of 2026-12-23). The benches drive CLK and every input through 500 ohm with 100 ps edges, and load each flag with 20 fF.

Weights
-------

A weight file is a TOML file with one row of eight integers a flag (bands B0 to B7). Every weight lies in -3 to +3, and a node may carry at most 12 units of weight. The reference matrix weights/ref.toml is written by weights/generate.py with a fixed seed.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - `make netlist W=weights/ref.toml`
     - build/netlist/matrix.spice, one cap_cmim instance a unit
   * - `make model-params CORNER=typical`
     - build/model/params_typical.svh and build/model/weights.svh, the model's include files

The matrix writer rejects a weight out of range and a node over 12 units.

Performance
-----------

Every row of the specification, with its figure, the view that gave it and its run. "Drawn core" means the core's extraction with the rest of the macro as schematic and estimated wire loads. "sim" marks a `signoff sim` run of one bench at one corner, and "CI" the `.ci/run` run, both of 2026-12-23 where no other date is given. The rows without a date read the same in the CI run of 2026-12-25, on the phase_gen that takes the band select and VCMP from an inverter on holdb.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - View, run
     - Status
   * - all flags correct on the 64 vectors at 200 MS/s
     - 256
     - 256
     - typical, slow, slow_cold, fast
     - drawn core, sim
     - met
   * - clock to latched flag, 2 mV, VRST +/- 0.2 V
     - at most 0.9 ns
     - 0.675 ns (CMP), 0.875 ns (CLK pin)
     - slow
     - drawn core, sim
     - met
   * - threshold error, 3 sigma, 30 samples
     - at most 0.25 units
     - 1.53, 1.32, 1.30, 1.18 units (flags 0 to 3)
     - typical
     - drawn core, CI of 2026-12-25
     - missed
   * - test-mode trip against normal-mode threshold
     - at most 0.05 units
     - 0.00, 0.00, 0.00, 0.00 units
     - typical
     - drawn core, CI of 2026-12-25
     - met
   * - VDD power at 200 MS/s
     - at most 0.8 mW
     - 0.995 mW
     - typical
     - drawn core, CI of 2026-12-25
     - missed
   * - input-pin charge
     - reported
     - 0.429 pC a conversion
     - typical
     - drawn core, CI of 2026-12-25
     - reported
   * - model against transistors, each flag's threshold
     - at most 0.03 units
     - 0.010 units
     - typical
     - model and drawn core, sim
     - met
   * - all flags correct at 250 MS/s (stretch)
     - 256
     - 250, 243 (256 at fast, sim of 2026-12-25)
     - slow, slow_cold
     - drawn core, CI of 2026-12-25
     - missed at slow and slow_cold
   * - threshold error, 3 sigma (stretch)
     - at most 0.15 units
     - as above
     - typical
     - drawn core, CI
     - missed

The threshold and power rows are open with three recorded attempts each in doc/design_notes.rst. The threshold spread is set by the comparator's second stage and latch, and the drawn core adds the coupling of the first stage's output wires. The 30 samples' draws follow the netlist's devices in order, so a change anywhere in the netlist gives every sample other draws, and the four 3-sigma figures have read 1.18 to 1.58 units on three such draw sets. signoff/pending lists every open row with its best figure and reason.

.. image:: decision_time.png

.. image:: threshold_spread.png

Energy
------

VDD energy a conversion by block, from the macro bench, which puts every block group of the top cell on a supply of its own and takes the power row from the same run (typical, 64 reference vectors, drawn core, CI run of 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Block
     - pJ
   * - core: comparators, latches and completion detect
     - 2.44
   * - reset line booster
     - 0.59
   * - band and test line boosters
     - 0.41
   * - bootstrapped band gates
     - 0.39
   * - test_mux
     - 0.26
   * - phase_gen
     - 0.88
   * - total
     - 4.98 (0.995 mW at 200 MS/s)

Corners
-------

The signed-off corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, -40 C, bcs passives). The crossings of the specification's ranges were run once on each block's shortest bench (`make crossings`). CLK to flag is met at every crossing, and the worst is 0.874 ns at ss with bcs passives at 125 C. The kick-back bench reads 0.0031 to 0.0056 units per unit at three crossings against the 0.0025 held at typical, and at slow_cold the trip bench finds flag 1's normal-mode threshold beyond the searched band's input range (below -0.2 units), while its test-mode trip point reads -0.050 units. The full table is in doc/design_notes.rst (Crossings).

Reference impedance
-------------------

VCM and VRST are driven in every bench by DC sources through 20 ohm. doc/reference_sweep.rst records a sweep of each source's resistance on the macro bench at 200 MS/s, at typical and slow, the other source staying at 20 ohm (`make reference-sweep` in two passes, 10 runs, 2026-12-23, drawn core). It was not run again after phase_gen's change of 2026-12-25, which returns the plates to VCM earlier in the reset.

.. list-table::
   :header-rows: 1

   * - Reference
     - Every flag correct up to
     - First miss
   * - VCM
     - 1000 ohm at typical and slow
     - 5000 ohm (252 and 251 of 256)
   * - VRST
     - 5000 ohm at typical and slow
     - none up to 5000 ohm

VCM must therefore be driven from at most 1000 ohm, and VRST from at most 5000 ohm. The sweep did not refine the VCM break between 1000 and 5000 ohm, nor run VRST beyond 5000 ohm.

.. image:: reference_sweep.png

Clock rate
----------

doc/rate_sweep.rst records the macro on the 64 reference vectors from 150 to 300 MS/s at typical and at ss with bcs passives at 125 C, the slowest crossing (macro_sweep.py with four runs at a time, 2026-12-25, drawn core). At typical every flag is correct up to 300 MS/s. At ss with bcs passives at 125 C every flag is correct up to 225 MS/s, and 249, 234 and 172 of 256 are correct at 250, 275 and 300 MS/s. Most of those misses read the same wrong value at CLK + 0.9 ns and at the next CLK + 0.15 ns, so they are wrong decisions rather than late flags. VDD power grows with the rate from 0.748 mW at 150 MS/s to 1.484 mW at 300 MS/s at typical, about 4.96 pJ a conversion.

.. image:: rate_sweep.png

Model
-----

model/nensign_model.sv is a real-number SystemVerilog model with the macro's pins. Each flag is the sign of

   (a_P * S_P - a_N * S_N) / 25 + offset + k * (W+ - W-) * a / 25 + noise

where S_P and S_N are the weighted sums of (VIN - VCM) on each node (in test mode S_P is TVT - VCM and S_N is zero), W+ and W- are the flag's weight totals, and the noise is a seeded Gaussian sample. The flag moves at CLK rise plus the decision time t(v) = t_2mV + tau * ln(2 mV / abs(v)), and keeps its old value when t(v) exceeds the period. `make model-params CORNER=C` takes every parameter from block simulations at that corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Source
   * - attenuation a, each node
     - 0.8338 to 0.8339
     - a step on the band with most units, matrix on the drawn core
   * - comparator offset without mismatch
     - +0.495 mV (0.015 units)
     - offset bisected on the decision bench's core
   * - regeneration time constant tau
     - 22.2 ps
     - decision time against input on the same core
   * - CLK pin to flag at 2 mV
     - 0.549 ns
     - as tau
   * - k, normal and test mode
     - 0.00029 units per unit
     - thresholds of flag 1 on the kick-back bench's circuit, less the comparator offset
   * - input-referred noise
     - 0.174 mV rms (0.005 units), an estimate
     - `.noise` of the first stage at its integration operating point, weighted over the 236 ps integration window

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from `.noise`. The kick-back bench (kickback_normal 0.0020 at typical) divides the whole threshold of flag 1 by its imbalance of 8 units, so its figure also carries the comparator's own offset of 0.015 units. The model bench separates the two.

Flag error rate against margin (`make model-check`, 10,000 seeded vectors through the model at typical, margins spread evenly over 0 to 0.5 units): 0.46 below 0.01 units, 0.21 from 0.01 to 0.02, 0.015 from 0.02 to 0.03, 0.001 from 0.03 to 0.04 and none above 0.04 units. The errors come from the offset and kick-back terms, which shift the threshold by 0.015 units, and from the noise.

.. image:: flag_error_rate.png

Controller
----------

rtl/nensign_scan.sv counts each flag's ones over 256 conversions and then shifts the four 9-bit counts out on scan_out, flag 0 first and most significant bit first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the macro's CLK
   * - rst_n
     - input
     - asynchronous reset, low active
   * - start
     - input
     - sampled on a rising edge while idle; ignored while busy
   * - flag[3:0]
     - input
     - FLAG0 to FLAG3, sampled on the rising edge one conversion late
   * - scan_out
     - output
     - counts, 36 bits
   * - scan_valid
     - output
     - high for exactly the 36 cycles of the scan
   * - busy
     - output
     - high from start to the end of the scan

The conversion that begins on the edge that samples start and the one after it are discarded, and the next 256 are counted. A start while busy is ignored, so a frame always runs to the end of its scan. The controller goes through the kit's stock OpenROAD flow (`make flow`) with a 5 ns clock, the flags' input delay of 0.9 ns maximum and 0.2 ns minimum, and a 5 % derate. The routed controller has 0 route violations and a worst slack of 0.180 ns (hold at the slow corner), and the controller's bench around the model reports 0 failures and 0 unknown outputs after reset (sim).

Tester
------

`make tester` runs the controller around the model in test mode, stepping TVT in rising and in falling order (tb/scan.sh writes one line a step: TVT - VCM and the four counts), and `python3 -m tester FILE...` fits an error function to each flag's counts and prints the trip point and its sigma in units. On the model at typical (`make tester`, 2026-12-23) the trip points are -0.0153, -0.0126, -0.0147 and -0.0136 units for flags 0 to 3 with TVT rising, within 0.0004 units of those with TVT falling, and each sigma is 0.005 units, the model's noise. A scan file with a missing count, a non-number, a wrong line length or a count out of range is rejected with the file and line named.

Layout
------

The core (four comparator slices, their latches and detects, and the eight reset switches) is drawn by layout/core.py from the kit's PCells and standard cells. It measures 96.0 x 54.2 um. Each input pair is eight 3 um / 0.5 um devices a side in two common-centroid rows with dummies at both ends. The matrix stays schematic with estimated top-plate parasitics.

.. image:: core_layout.png

.. image:: core_slice.png
