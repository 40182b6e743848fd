Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the requirements. Each finding below is a case that breaks the plan as first written, with the fix carried into the design and the bench or run that covers it. A finding whose cover does not exist yet says so.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold a band at VCM sees VTN + abs(VTP) of about 1.25 V against a 1.08 V supply, so a plain transmission gate is off at mid-rail. Sized for 300 ohm the gates cost about 1.8 mW. Sized for power they leave 0.3 to 0.8 units of the previous vector on the band lines.
     - breaks function_corners or power
     - Every gate that passes VIN, VCM or TVT has its NMOS gate on a boosted line. R_on at most 500 ohm from 0.2 to 1.0 V at slow_cold.
     - switch bench at slow_cold (switch_ron, switch_residual), macro at every corner with full-scale reversals among the vectors
   * - R2
     - When CMP rises the input devices draw about 35 fC from each node. Weight units sit on band lines behind 500 ohm and lag, so a flag with 6 units of imbalance shifts by about 0.07 units and 12 against none by up to 0.5.
     - breaks threshold, test_trip and model_agreement
     - Each comparator input carries a neutralizing device whose channel vanishes on the edge where the input channel forms. Budget k times 12 at most 0.03 units.
     - kickback bench in both modes (kickback_normal, kickback_test), mismatch and trip benches, and the model bench, which takes k in each mode net of the comparator's own offset
   * - R3
     - At slow the comparator released its channel charge 0.1 ns before the nodes floated, leaving them about 80 mV above VRST, and a PMOS reset switch leaked 40 to 80 mV over the float.
     - breaks function_corners at slow
     - CMP falls together with RST rising. The reset switch is an NMOS on a boosted gate. Differential droop budget 0.3 mV in 2.5 ns at slow.
     - droop bench at slow (float_droop), macro at slow, decision bench over VRST +/- 0.2 V
   * - R4
     - A symmetric pair gives thresholds near zero in both modes, so a test path of gain 0.5 or a model with the wrong attenuation still agrees.
     - lets a wrong design pass
     - Normal-mode thresholds are bisected on one band around a base vector that puts about 1 unit on the flag. The trip bench prints the test path's gain.
     - trip bench (test_trip) and its gain goal, model bench (model_agreement: each flag's threshold bisected on one band around its base vector in the model and on the transistors), tester pytest cases with a known offset and a known gain
   * - R5
     - A comparator input device 10 % narrow gives about 0.37 units of offset and still passes function_typical and model_agreement.
     - lets a wrong design pass
     - The width fault is aimed at the threshold rows. The matrix-writer fault, which the model does not see, is aimed at model_agreement.
     - P and N swapped at one comparator is planted against timeout_others (decision_time until 2026-12-24, moved to the shorter bench of the same core), and one weight unit on the neighbouring band against model_agreement (tests/faults/matrix_writer_band.patch). The width fault is listed in signoff/pending.
   * - R6
     - The threshold budget left out the current factor and length spread and the comparator's gate capacitance, and 30 samples scatter sigma by about 13 %.
     - costs the margin of a binding row
     - Input pair W L at least 12 um2 with L at least 0.5 um from separate instances. 3 sigma budgeted at 0.18 units with a mean of at most 0.03.
     - mismatch bench, 30 samples, per flag
   * - R7
     - Restarted bisections and per-flag runs cost about 150 core-minutes and broke the 12-minute cap of one run.
     - breaks CI time
     - The four flags are bisected together in one run a sample, and searches stop and resume one transient.
     - mismatch and trip benches, CI wall time in the README

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A clock booster lifts for one phase and recharges in the other, so it cannot hold a gate on for a whole cycle. At slow_cold the test line floats during evaluation in normal mode. With 0.4 V on every band and 12 positive units a flag, it is pulled up about 0.11 V through four test units, which adds about 0.11 units of error.
     - breaks threshold rows at slow_cold
     - Each band and the test line have a second VCM gate, boosted in the evaluation phase and selected by TEST, on their own boosted lines. No boosted line is held for more than one phase.
     - switch bench (t_line_mv) at slow_cold
   * - S2
     - The bands follow VIN until t_hold, but the pin table gave no window in which VIN must be stable. A source that changes on the CLK rise moves the nodes during the decision.
     - lets a wrong design pass
     - VIN and TVT must be stable from the CLK fall until CLK rise + 1.2 ns. The macro bench changes its vectors at both edges of that window.
     - macro bench
   * - S3
     - The mismatch bench bisected around one base vector of unstated common mode. The current-factor, length and latch terms grow with overdrive, so sigma near VRST + 0.15 V is about 20 % above the figure near VRST.
     - lets a wrong design pass
     - The base vector puts the flags at their highest reachable common mode near zero dot product. A run at the lowest common mode is kept for comparison.
     - mismatch bench. For the reference matrix the highest common mode that all four flags reach together at zero dot product is 30 to 41 mV above VRST. A recorded pair of runs at the highest and the lowest base (10 fixed-seed samples each, typical, same seeds) gave sigmas within 0.002 units of each other, so the row is held at the high base.

Findings on the first transistor cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Typical, 30 samples: threshold sigma 0.18 to 0.25 units a flag, set by the second stage and the latch, because the first stage reaches a gain of about 4 before the latch fires.
     - breaks threshold_3sigma_flag0 to 3
     - Two comparators were compared on a one-comparator offset bench (design notes, Comparator for offset). The 24 um2 NMOS pair halved the spread but missed decision_time on the drawn core at slow, so the first-cut comparator stays and the rows are open.
     - offset bench (comparator_offset), mismatch bench (threshold rows)
   * - F2
     - Typical: eight reset switches each sized to reset a node alone cost about 1.0 pJ a conversion on the boosted line.
     - breaks power
     - One equalizing switch a flag and an 8 um common-mode switch a node. The reset line takes 0.63 pJ.
     - energy bench, power row, float_droop, macro at slow and slow_cold
   * - F3
     - Slow, 250 MS/s: the hold from a delay chain leaves under 0.6 ns of reset, and flags with more weight on N read high.
     - breaks function_250 at slow
     - The hold ends when all four comparators have decided, with the delay chain as a time-out. The reset line still conducts only about 0.7 ns after RST because of the booster's precharge, so function_250 stays short at slow.
     - decision bench (hold_margin), time-out bench (timeout_acted, timeout_others), function_250
   * - F4
     - Slow, 2 mV: CMP follows CLK by 0.24 ns, so the flag settles about 0.96 ns after the CLK pin.
     - the pin table is not shown true
     - The decision bench prints the CLK-pin-to-flag time, and CMP is two gates from the pin. On the drawn core the flag's fall through the NAND latch still read 1.02 ns at slow, so each latch is now cleared from the rise of CMP until its comparator has decided, and only a rising flag waits for the decision (0.875 ns at slow). The earlier move of the flag is held to the pin table's hold.
     - clk_to_flag and flag_hold at every corner, function_corners on the drawn core
   * - F5
     - Fast: the boosted lines were estimated under 1.65 V of gate stress, and no bench printed it.
     - a reliability limit not shown
     - A stress bench finds every net that leaves the rails by more than 0.3 V and prints the largest V_GS and V_GD of any device on one, in normal and test mode.
     - stress_vgs, stress_vgd at fast and at ff, 1.08 V, 125 C
   * - F6
     - Typical, test mode: k_test 0.0030 against 0.0025, with the test line below VCM when the nodes float.
     - breaks kickback_test
     - The band lines and the test line are dragged by the reset line's fall while the nodes freeze. The test line's VCM gate was widened to 6 um and its evaluation-phase hold is a bootstrapped gate. k_test reads 0.0023 with the revised core.
     - kickback_test, switch bench (t_line_mv)
   * - F7
     - Slow_cold: the trip bench stopped on a garbled record and the kick-back bench failed its operating point.
     - S1 and the corner checks cannot run
     - The searches write their records to a file of their own, the kick-back bench starts with CLK low and the nodes at VRST, and a 1 Tohm shunt lets the operating point converge with the bootstrapped gates on.
     - trip at slow_cold (flag 1) and kick-back at every crossing, in the crossings table
   * - F8
     - Slow_cold, 2 mV: a detect on output levels fires while both outputs climb together.
     - breaks decision_time and every function row
     - The detect is an XOR of the two inverted outputs, joined over the slices, setting a hold cell cleared after T/2.
     - decision bench at slow_cold over VRST +/- 0.2 V (hold_margin)
   * - F9
     - Slow: extra gates on the comparator outputs slow the decision by up to 0.3 ns.
     - breaks the CLK-to-flag row
     - Each output drives one minimum inverter, and the inverters drive a NAND latch and the detect.
     - clk_to_flag, decision_time
   * - F10
     - Slow, VRST 0.3 V: the PMOS-pair option's reset switches leak about 123 pA with their gates at VSS.
     - breaks float_droop
     - Measured on a scratch deck. The PMOS option would need its reset gates 0.1 V below VSS and was not carried further.
     - design notes, Comparator for offset. No committed bench covers the PMOS option.
   * - F11
     - Typical, 24 um2 pair: the larger gate takes a from 0.77 to about 0.67, so a budget in the old units is short.
     - costs the margin of a threshold row
     - The offset bench measures a itself and prints the offset in mV at the node and in units.
     - offset bench
   * - F12
     - Typical: the revised energy budget started below the measured split.
     - breaks power
     - The macro bench splits pJ a conversion by block, from a supply a block. The savings found are listed in the design notes, and the row is open.
     - macro bench (energy rows), power row

Findings on the second revision
-------------------------------

The comparator that takes its gain before the clock edge was reviewed from the landed core, its extraction, a clean-clone CI run and runs at the corner crossings. F17, F21 and F23 have their fixes in the design. The others are open, with the covering test that their fix will bring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F13
     - Slow, 200 MS/s: a kit delay chain long enough for the band lines to settle at fast places INT only 0.2 ns before CLK at slow, and at 250 MS/s after CMP.
     - breaks decision_time, clk_to_flag and function_250
     - INT from an RC timer of a kit resistor and cap_cmim, forced high by CLK.
     - open. The band lines' settling and an RC timer of this kind were measured on a scratch copy of the macro (design notes, Second revision): at slow the timer fires 0.04 ns before CLK, so INT is not in the design and no test covers it.
   * - F14
     - Typical: the pre-integrating first stage saves at most about 0.45 pJ while its neutralization and release current add as much.
     - breaks power
     - Savings outside the first stage, each shown on the macro bench's split.
     - open. Power row and the macro bench's energy split.
   * - F15
     - Typical: an FP and FN capacitance imbalance of 1 % refers to the input as 0.67 mV, not divided by the first-stage gain.
     - costs threshold margin
     - FP and FN drawn as a mirrored pair, extracted capacitances equal within 0.1 fF.
     - open. Offset bench on the extracted comparator, printing its mean.
   * - F16
     - Typical, 12 units on one side: the FP and FN ramp couples 13 mV of common mode into the nodes through C_gd, about 0.03 units.
     - breaks kick-back, test_trip and model_agreement
     - Neutralization sized on the real ramp, longer input devices.
     - open. INT is not in the design (F13), so the kick-back bench still runs the first-cut comparator on CMP.
   * - F17
     - A clean clone on 8 cores: at about 10 s a whole-macro conversion, the macro runs and the threshold searches alone need about 295 core-minutes, 37 minutes even if perfectly packed.
     - slows every design loop, and a 2-core machine misses CI's limit
     - function_250 at slow and slow_cold only, the energy split printed by the macro bench, the stress bench on full-scale reversals, search brackets around the expected threshold that widen on a miss, the model's block simulations once a CI run, and the solver options checked for a cheaper setting with the same figures; the decision bench calibrated inside its measured transient, with the same figures (design notes, Benches).
     - the CI run's wall time and each bench's core-seconds in README, printed at the end of make test by doc/ci_time.py
   * - F18
     - Slow_cold, trip bench, flag 1: band 4 moves the node difference 5.6 mV where about 10.7 mV is expected, so the normal-mode threshold lies outside the bracket.
     - hides a gain loss of the band path from every row
     - Cause to be found from the band path's waveforms and mended there.
     - open (trip_slow_cold on the pending list). Trip bench at slow_cold, and the switch bench's node step per band step.
   * - F19
     - Typical: the model takes one nominal offset a flag, so make model-check shows errors only within 0.03 units of zero.
     - misleads the datasheet's main curve
     - The model also takes the offset sigma of the extracted comparator, and make model-check draws offsets.
     - open. make model-check's two curves in the datasheet.
   * - F20
     - make crossings runs each block's shortest bench but not the macro.
     - leaves the main function unshown at three crossings
     - The macro joins make crossings at 200 MS/s.
     - open. The crossings table.
   * - F21
     - The datasheet's operation text reverses the clock phases against the circuit and the pin table.
     - misleads an integrator about the input window
     - The text follows the circuit, and the pin tables say that the first conversion after power-up is invalid.
     - text only; no bench compares it with the circuit, and no timing diagram is drawn.
   * - F22
     - A review deck: opening the first-stage tail after the stop loses the FP and FN difference at every corner, and a stage without a stop decides with the wrong sign at fast.
     - breaks the pre-integrating first stage
     - Series switches on the pair's drains with precharged inner nodes, and a stop well above the release devices' threshold.
     - open. Three attempts on a scratch one-comparator deck at four corners (design notes, Second revision): series switches held the difference at typical, but the stop lands in the pair's triode region at VRST + 0.2 V and at slow_cold. No pre-integrating stage is in the core, so no test covers it.
   * - F23
     - Slow, time-out ends the hold: VCM gates boosted 0.33 ns after CLK falls, plates 0.38 V off VCM flip 0.5-unit flags.
     - breaks function
     - EVAL and VCMP from an inverter on holdb; no gap cell.
     - recovery bench, slow and slow_cold
