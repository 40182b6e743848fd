Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that gave them and say whether the core was the schematic or the drawn core's extraction. Runs named "scratch" were made outside signoff on a reduced deck and are not kept. The second revision comes first, then the revision after the first cut, and the first cut's own entries follow them.

Second revision
---------------

Pre-integrating comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pre-integrating double-tail was worked out on a scratch one-comparator deck: one comparator with its output inverters, XOR detect and NAND latch on two nodes of 25 units (16 on a band line behind 500 ohm, 9 on VCM, wire estimates as on the offset bench), its equalizer and reset switches, and ideal phases. CLK rises every 5 ns, CMP 0.1 ns after it and for 0.9 ns, the bands go to their levels at T/2 + 0.2 ns, and INT rises 0.8 ns later, 1.47 ns before CLK. G1 is the difference of FP and FN at the CLK rise over the node difference that the drive puts on the pair before INT rises (2.5 to 2.7 mV here). Offsets were bisected on the drive over ten fixed seeds (11 to 20) at typical. The first stage precharges FP, FN and the pair's drains (DP, DN) to VDD while INT is low, integrates on a tail switched by the stop logic, and two identical skewed inverters on FP and FN (or DP and DN) end the integration by opening switches in series with the drains. It is a new design and these are its three recorded attempts on the threshold rows and comparator_offset.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Result
   * - 1
     - 24 um2 pair (48 um / 0.5 um a side), PMOS series switches opened by a nor3 of the two detectors and INT, a footer on the release devices opened by the slice's own detect
     - With the detectors on FP and FN, the PMOS switches stopped conducting near their threshold (FP about 0.55 V), both sides settled at the same level and G1 was 0.7 to 3.3. With the detectors on DP and DN, G1 was 4.9 at typical, dcm 0 (4.1 with a 32 um2 pair of 1 um length), offset sigma 2.39 mV and mean 0.36 mV (ten seeds). With mismatch in the pair alone it was 1.21 mV, in the second stage alone 3.41 mV. Latch devices of 0.3 um (PMOS) and 0.5 um (NMOS) length cut the second stage to 1.64 mV but doubled the decision from CMP to 0.44 ns at typical. With those latch devices the stop came after CLK at slow, and at dcm +0.2 G1 fell to 0.27 at typical, with the decision 0.74 ns from CMP at typical and 0.96 ns at slow_cold and the high output level at 0.57 V at slow and slow_cold.
   * - 2
     - NMOS series switches and a stop gate of its own in which CMP resumes the integration (no footer), detectors on FP and FN
     - The NMOS switch conducts only once DP has fallen a threshold below VDD, so DP fell 0.45 to 0.7 V alone into the pair's triode region before FP moved. G1 was 0.1 to 2.2 at slow, and with a 1.5 um tail the flag came out wrong at typical.
   * - 3
     - 32 um2 pair (64 um / 0.5 um), transmission-gate series switches (2 um NMOS, 4 um PMOS), 1 um / 0.5 um tail, detectors on FP and FN (4 um PMOS, 0.15 um / 2 um NMOS), CMP resumes the integration, first-cut second stage
     - G1 6.2 at typical, dcm 0 (7.7 at -0.2, 2.1 at +0.2) and 4.7 to 8.9 at fast, decision 0.14 to 0.22 ns from CMP. At slow and slow_cold the stop was not reached before CLK at any common mode (G1 1.1 to 3.7 at CLK), and at slow_cold the decision took 0.95 to 1.08 ns from CMP, with the wrong flag at dcm 0. Offset sigma 3.26 mV, mean -0.12 mV (ten seeds, typical).

Three effects set these figures, and none of them is a sizing that more attempts of the same kind would remove.

Triode at the stop
   The pair's source sits at the node level less its gate-source voltage, 0.45 V at typical with the node at VRST and 0.7 V at VRST + 0.2 V. Once DP and DN fall to within about 0.1 V of it, the side that has fallen further conducts less, and the difference that the integration built decays. FP and FN can therefore fall only from VDD to 0.6 V at VRST and to about 0.8 V at VRST + 0.2 V, which caps G1 near 6 at typical and near 3 at the high common mode and at 1.08 V. The inverter detectors trip at 0.73 V at typical, 0.66 V at slow and 0.56 V at slow_cold (DC, 2 um PMOS on a 0.15 um / 1 um NMOS), and their delay adds 0.1 to 0.15 V of overshoot, so at slow_cold the stop lands below the triode edge even at dcm 0.

Charge of the pair
   The floating node gives back the input pair's inversion charge. As the tail turns on, each node falls by about 50 mV, and the side with the larger gate voltage gives more charge, so the node difference fell from 2.68 to 1.41 mV during the integration at typical and returned once the pair stopped. The threshold does not move, but G1 against the applied difference loses 35 to 45 %. Shorter input devices draw less of this charge for the same area and current, which is why 0.5 um was kept rather than the 1 um that the kick-back estimate favours.

No window at slow
   The band lines' settling was measured on the macro (scratch copy of the macro deck, 200 MS/s, present phase_gen). The band select rises 1.89 ns before CLK at fast, 1.59 ns at typical and 1.06 ns at slow and slow_cold, the bootstrapped gates turn on 0.1 to 0.25 ns after it, and the band lines reach 0.7 % of their step 0.54 to 0.76 ns after the select at fast and 0.95 to 1.07 ns at slow (time constants 87 to 156 ps). An RC timer in phase_gen (an rhigh resistor on a 14 fF cap_cmim, started by a copy of the select's gates, forced high by CLK) placed five time constants after the select at every corner then rises 0.67 ns before CLK at typical, 0.04 ns before it at slow and 0.22 ns after it at slow_cold, where CLK forces it. The integration that G1 needs (0.5 to 1 ns) has no room at the slow corners at 200 MS/s unless the break-before-make chain (CLK fall to EVAL 0.63 ns and EVAL to the select 0.75 ns at slow, all kit delay cells) is shortened by about 0.5 ns. The timer also added 0.25 to 0.38 pJ a conversion to phase_gen (0.897 to 1.202 pJ at typical), against a power row that is already missed.

Static preamplifier
   The fallback was checked at DC only: a 24 um2 pair on rppd loads with a switched NMOS tail. Sized for a 0.1 to 0.3 V load drop, its gain was 3.7 to 4.3 at typical, 4.7 to 5.1 at slow_cold and 5.8 to 6.1 at fast, but 2.0 to 2.3 at slow, where the hot resistor and tail leave the drains within 0.17 V of VDD. It drew 54 to 145 uA a comparator at typical, 0.5 to 1.4 pJ a conversion for the four over a 2 ns window. With the first cut's 7.8 mV second stage behind a gain of 2 at slow, it cannot reach the 1.7 mV that comparator_offset allows, and it adds to the power row's excess, so it was not built into a comparator.

The design therefore stays with the first-cut comparator, and the threshold rows and comparator_offset stay pending with their figures. A pre-integrating stage needs about 0.5 ns more settle window at slow from a shorter break-before-make chain, and a stop level referred to the pair's source rather than to VDD. The drawn core's own share of the offset, from the FP and FN wiring (F15), is the next layout step and is not in the design yet.

Offset bench on the drawn comparator
   The offset bench measured the comparator's schematic, because the extracted core is flat and has no comparator subcircuit. It now places the whole core from the signoff netlist, with slice 0 on the measured node pair and slices 1 to 3 on node loads of their own with their band lines on VCM, and the core's own DONE ends the hold. A netlist without the core makes it fail. On the drawn core it reads sigma 0.354 units (11.7 mV) against 0.260 on the schematic, a mean of -4.88 mV over the 30 samples and -0.57 mV without mismatch, at an attenuation of 0.8236 (signoff sim, typical, 30 samples, 2026-12-24). The mean is printed by the project row comparator_offset_mean, held to the 0.3 mV of the offset budget. At this sigma the mean of 30 samples scatters by about 2.1 mV, so that row can only be judged once comparator_offset is met. A run takes about 45 s against 17 s, and the 30 samples 1,597 core-seconds, because 11 of them widen the +/-0.4-unit bracket.

Plates left off VCM after a time-out
   When the delay chain rather than the completion detect ended the hold, flags of 0.5 units read wrong in the next conversion at the slow corners. The recovery bench shows it: the whole macro with phase_gen's done input on VSS, so that the time-out ends every hold, on full-scale vectors each followed by one whose dot products sit 0.50 to 0.55 units from zero with the opposite signs. It read 94 of 96 flags at slow and 95 at slow_cold (signoff sim, drawn core, 2026-12-24). The node reset was not the cause: 0.26 ns after CLK fell the node pairs were within 3 mV. The bottom plates were. The time-out ends the hold 1.70 ns after the CLK pin at slow, against 1.41 to 1.45 ns when the comparators decide. EVAL fell 0.16 ns after CMP, through the hold cell's nor2, and VCMP waited one delay cell more. The VCM gates' booster then lifted its line past 1.3 V only 0.33 ns after CLK fell, while the nodes float 0.58 ns after it (RSTH through VRST + 0.5 V). Band lines still up to 0.38 V from VCM then moved the floating nodes on their way there. The bench prints this as the plate residue, the largest over flags and conversions of the weights' dot product with the band lines' distance from VCM at the float: 0.547 units at slow and 0.417 at slow_cold after a time-out. With the done input connected, the same vectors left 0.034 and 0.175 units (scratch copies of the bench deck).

   Attempts, each on the recovery bench or a scratch copy of its deck at the slow corners:

   1. VCMP from the hold without the delay cell: 96 of 96 flags at slow and slow_cold, but residues of 0.142 and 0.130 units after a time-out against 0.024 and 0.046 with the done input connected.
   2. Booster and reset timing: a VCM booster with a 16 um precharge switch and a 12 um pass device left the plates 41 mV from VCM against 31 mV with attempt 1 alone, because the larger devices load the kick; the one-cell precharge window in gate_boost kicked every line before its precharge and left the plates up to 0.39 V off; the node reset taken through one more inverter from the clock floated the nodes 58 ps earlier, not later, which was not looked into further (scratch decks, slow).
   3. EVAL and VCMP straight from the time-out, two gates ahead of the hold cell: residues of 0.021 and 0.025 units, but every way of taking the time-out moved it later at slow_cold, where it led the comparator's own resolution by 15 ps. With a second and2 on the clock and the chain's last cell it came 18 ps later and timeout_acted read 0 conversions; with the late input on the faster pin of both and2, 12 ps later and 4 conversions with 0.6 ps of lead; with the second and2 on late in place of the clock, 11 ps later and 2.8 ps of lead; and with expire itself driving the two gates through an and2_2, 28 ps later (timeout bench, slow_cold).
   4. Kept: EVAL and VCMP from an inverter on the hold cell's holdb, and no delay cell in front of VCMP. The inverter's rise replaces the nor2's stacked pull-up, so the band select falls 0.13 ns sooner and the VCM line passes 1.3 V 0.32 ns sooner at slow, and the chain is loaded as before (timeout_lead_ns 0.0149 against 0.0151 ns, 4 of 4 acted, timeout bench, slow_cold). The switch bench's residual at slow_cold fell from 0.073 to 0.045 units. After a time-out the bench reads 96 of 96 at every corner, with residues of 0.027 units at slow, 0.036 at slow_cold, 0.022 at typical and 0.025 at fast. With the done input connected the same vectors leave 0.021 and 0.025 units at slow and slow_cold, against 0.034 and 0.175 before.

   In the CI run of 2026-12-25 the recovery bench read 96 of 96 at slow and slow_cold with residues of 0.027 and 0.036 units, function_250 250 and 243 flags at slow and slow_cold against 199 and 195, and power 0.995 mW against 0.998. The threshold rows read 1.53, 1.32, 1.30 and 1.18 units against 1.34, 1.46, 1.57 and 1.41, and comparator_offset 0.465 against 0.354 units. The samples' draws follow the netlist's devices in order, so removing a delay cell and adding an inverter in phase_gen gives every sample other draws. One unconnected inv_1 added to the old phase_gen moved the figures to 1.41, 1.36, 1.58 and 1.30 units and 0.601 units. The new phase_gen with its old delay cell left unconnected has the same devices in the same order, and it read 1.414, 1.357, 1.578 and 1.295 units against 1.414, 1.357, 1.578 and 1.296, with 119 of 120 sample thresholds equal and one a search step apart, and comparator_offset 0.602 against 0.601 units (mismatch and offset benches, signoff sim, typical, 30 samples). The change therefore moves neither row, and the CI figures differ from the day before by the draws alone.

   VCMP's booster still precharges its line only to VDD before the kick. At fast that line now passes 0.9 V 42 ps before the band select is below 0.1 V, against 33 ps after it before (scratch copy of the bench deck, fast), and the eight VIN pins give 0.151 pC a conversion at the end of the hold against 0.145 pC (scratch copy of the macro deck with the done input connected, fast, 18 conversions). CMP falls 5 to 10 ps later for the added load on holdb, which widens hold_margin, and decision_time, clk_to_flag and flag_hold moved by under 1 ps at slow and fast (decision bench, signoff sim).

Revision
--------

The revision changed the comparator's neighbourhood rather than the comparator: the nodes are reset by one equalizing switch a flag and a common-mode switch a node, each comparator output drives one minimum inverter, a NAND latch holds the flag, an XOR of the two inverted outputs tells that a comparator has decided, and the four detects joined over the slices end the hold. The band input gates are bootstrapped. The core is drawn by layout/core.py, and every macro-level figure below that names the drawn core was simulated on its extraction.

Comparator for offset
~~~~~~~~~~~~~~~~~~~~~

Two comparators were compared with the first cut on the offset bench (one comparator on two nodes of 25 units, offset bisected in one transient, 30 fixed-seed samples, typical) and on the decision bench at slow and slow_cold.

.. list-table::
   :header-rows: 1

   * - Design
     - Offset sigma at the node
     - Decision at slow
     - Result
   * - first cut, 12 um2 NMOS pair
     - 7.81 mV, 0.234 units at a = 0.834 (30 samples)
     - 0.72 ns (NOR latch)
     - kept
   * - a: 24 um2 NMOS pair on a 3 um tail, second-stage hold devices 8 um / 0.26 um, latch PMOS 6 um / 0.15 um, second-stage tail 16 um, neutralization 5.6 um capacitors on CMPD and 3 um capacitors on CMP
     - 1.93 mV, 0.065 units at a = 0.741 (18 clean samples)
     - 0.86 to 0.89 ns schematic, 0.93 to 0.96 ns drawn core
     - rejected, decision_time missed at slow on the drawn core
   * - b: PMOS pair at VRST = 0.3 V
     - no usable first stage on two sizings (flag stuck for every seed)
     - 0.80 ns at dcm -0.2, no decision at dcm +0.2 and at slow_cold
     - rejected, and its reset gates would need to go 0.1 V below VSS (123 pA of leakage at slow with the gate at VSS, against the 74 pA that float_droop allows)

Design a was tried in 18 sizings (scratch one-comparator decks, 8 to 10 seeds, slow). They trace one trade between offset and speed: 3.7 mV at 0.78 ns with 4 um hold devices, 2.9 mV at 0.79 to 0.83 ns for the sizing above, 2.4 mV at 0.90 to 0.93 ns on a 2 um tail and 2.3 mV at 1.1 ns with longer latch devices. The waveform shows why. The first stage builds a gain of only about 3 before the latch takes over, and the latch and its inverter take 0.22 to 0.25 ns of their own. The sizing above, put into the macro, gave mean +/- 3 sigma of 0.283, 0.263, 0.291 and 0.273 units for flags 0 to 3 (mismatch bench, typical, 30 samples, schematic), against 0.55 to 0.82 for the first cut, with kickback_normal -0.0022 and kickback_test +0.0013. Its decision on the drawn core was 0.939, 0.927 and 0.960 ns at slow (dcm -0.2, 0, +0.2), and the schematic alone gave 0.907 ns at dcm +0.2 once its precharge devices were sized for slow_cold (below). decision_time is a locked row that the first cut meets, so design a was not carried into the core. Its core also took about 60 % more energy than the first cut (decision bench, core_energy_pj 3.3 to 3.7 pJ at slow against 1.45 to 1.68 pJ).

These are the three recorded attempts on the threshold rows in this revision: design a at three sizings (2.9 mV, 2.4 mV and 3.7 mV, each with its decision time above). None meets 0.25 units within decision_time, so the rows stay open with the first cut's figures. A static preamplifier ahead of the first stage is the next step.

The first cut's pair is now drawn as eight 3 um / 0.5 um devices a side in two common-centroid rows, which has the same area and mismatch as its four 6 um devices.

Offset of the drawn comparator
   The threshold rows read 1.08 to 1.40 units on the drawn core against 0.69 to 0.77 on the schematic (mismatch bench, typical, 30 samples, CI run of 2026-12-23). The offset bench with one comparator's extracted loads added by hand to its schematic (scratch copies, 8 samples, typical) puts all of the increase on FP and FN. Their wiring, 16 fF a node with 3.7 fF of it between the two, raised the offset sigma about 1.5 times, and the coupling between FP and FN alone 1.25 times, while the wiring of the outputs, the tail and the latch left it unchanged. The first stage builds its differential charge against twice the FP-FN coupling, and its gain is only about 3 when the latch takes over. Shielding the FP and FN tracks of the input rows from each other is the layout step this points to, but it cannot close the rows, since the schematic alone is three times over.

   With the latch cleared early the CI run read 1.34 to 1.57 units, against 1.08 to 1.40 before it. Ten samples of each design at the same seeds (mismatch bench, typical, signoff sim runs of 2026-12-23, the earlier design from a worktree of its commit) show that the seeds do not draw the same devices once cells are added: the 40 sample thresholds of the two designs are uncorrelated (r = -0.06). The pooled sigma is 0.49 units with the clear and 0.41 before it, a ratio of 1.19 against a standard error of about 0.16 for the ratio at these counts, so the shift cannot be told from sampling scatter.

Precharge too weak for the larger first stage
   With design a at slow_cold, dcm 0, the decision bench read 2.5 ns (no right decision). FP and FN recharge through 1 um PMOS devices, and with sixteen input drains and the larger hold devices on them they were still rising 1 ns after CMP fell, 70 mV apart, while the reset line fell. The pair was left a few mV apart in the direction of the previous decision (scratch copy of the decision deck, slow_cold). 4 um precharge devices removed it (0.807 ns, 2.0 mV between the nodes). The first cut's smaller FP and FN recharge in time with 1 um.

Decision bench drive flipped by the reset's leftover difference
   The decision bench scaled its band drive from one conversion and took whatever difference the reset left for gain. At slow_cold with design a that flipped the sign of the drive, so the comparator saw -1.2 mV instead of +2 mV. The bench now calibrates from two conversions of opposite sign, separating gain from the leftover difference, and repeats the correction once with the flags already toggling. vdiff_mv prints the difference actually applied, 1.999 to 2.000 mV at every corner on the drawn core (CI run of 2026-12-23), and a run whose applied difference leaves 1.9 to 2.1 mV now reads a whole window, so a drive that misses cannot time another input as a met figure.

Reset, outputs and hold
~~~~~~~~~~~~~~~~~~~~~~~

Output latch slower than the NOR latch
   Each output into one inv_1, a nand2_1 latch and an inv_2 flag buffer added two stages to the rising flag: delay 0.82 ns and CLK to flag 1.05 ns at slow, against 0.72 and 0.95 for the first cut (decision bench, slow, schematic). A nand2_2 latch with the flag pin on the latch node itself reaches the pin in one stage and was kept (0.74 and 0.97 ns).

CMP path and the hold cell
   With the CLK pin straight into the CMP nand, CMP still followed the pin by 0.23 ns, an and4 join took 0.35 ns after the detect and the time-out won the race (CLK to flag 0.975 ns at slow). Two nand2_2 in parallel into an inv_8 for CMP, a nand2_2 and buf_8 of its own for CMPB, nand2 pairs and a nor2_2 for the join and a nor3_2 hold cell gave 0.873 ns at slow on the schematic. At slow_cold the time-out then came 3 ps before done, so one more delay cell was added to it.

Equalizing reset and the booster delay
   One 2 to 10 um equalizer a flag with 4 to 20 um common-mode switches was tried on a scratch reset bench (eight nodes of 25 units, bands behind 500 ohm, VRST behind 20 ohm). The common-mode time constant does not fall below about 0.30 ns at slow, because the band lines and the shared VRST source set it, so the switches were cut from 2 x 8 um to one 8 um a node, with a 4 um equalizer. The reset line costs 0.59 pJ a conversion against 1.02 pJ (energy bench, typical, drawn core). The boosted line conducts only from about 0.7 ns after RST rises, because the booster precharges its line before the kick, and a shorter precharge left the line at 0.42 V (scratch booster deck, slow_cold). At 250 MS/s and slow this left about 0.4 ns of reset, and function_250 read 199 and 195 flags at slow and slow_cold (CI run of 2026-12-24). With the band select and VCMP taken earlier (Second revision, Plates left off VCM after a time-out) it reads 250 and 243 (CI run of 2026-12-25), and stays short there.

Falling flag late on the drawn core
   The NAND latch set its flag pin in one stage, but a reset took two, and the second was the stacked pull-down of the nand2_2 on the pin's 20 fF load and its wire. At slow, 2 mV, dcm -0.2 the comparator outputs crossed VDD/2 0.42 ns after CMP, the inverters took 0.12 ns, a set reached the pin 0.12 ns later and a reset 0.26 ns later, so CLK to flag read 1.018 ns, and function_corners read 231 of 256 at slow because the same late falls came after CLK + 0.9 ns (drawn core, CI run of 2026-12-23). The schematic core gave 0.842 ns, and the extracted wire loads of the outputs, the latch and CMP account for the rest. Two nand2_2 in parallel on the pin gained 34 ps, a buffer behind an internal latch node added about 0.1 ns to the set path, and wider second-stage devices gained under 30 ps (scratch copies of the decision deck, slow, schematic core with the extracted wire loads added by hand). The latch is now cleared early in every conversion instead: a nand2b in each slice holds the latch's third reset input low from the rise of CMP until that slice's detect goes high, and a set wins over it. A flag that has to fall does so about 0.6 ns after CLK at slow, and only a rising flag waits for the decision. CLK to flag became 0.875 ns at slow (dcm -0.2) and the macro read 256 of 256 at slow (drawn core, signoff sim runs of 2026-12-23). The flag now moves earlier in each conversion, 0.268 ns after CLK at fast, and the flag_hold row holds that to the 0.2 ns that the pin table gives the flag's reader.

Time-out on a balanced comparator
   With both inputs of comparator 0 on one node (time-out bench), the first-cut comparator on the drawn core resolved its own residual asymmetry 13 ps before the time-out in two of four conversions at slow_cold, and the time-out ended the hold in the other two. At typical, slow and fast it resolved before the time-out in every conversion. The other three flags were right in all 12 decisions at every corner. With the latch cleared early (below), the time-out ended the hold in all four conversions at slow_cold, 15 ps ahead of the comparator's own resolution (timeout bench, drawn core, signoff sim run of 2026-12-23), so timeout_acted is met there, but with little margin.

Front end
~~~~~~~~~

Bootstrapped band gates
   The boosted NMOS and the PMOS of each band's input gate, the shared BV booster and the SVB line were replaced by a bootstrapped NMOS a band (spice/bootstrap_switch.spice), whose 150 fF capacitor is charged to VDD while the gate is off and stacked on the input while it is on. R_on is 318 to 332 ohm at slow_cold over 0.2 to 1.0 V (switch bench), against 435 ohm before, and no device sees much more than VDD. The test line's evaluation-phase VCM gate is a bootstrapped gate of the same kind on the band select. The boosters went from 0.841 to 0.403 pJ and test_mux from 0.378 to 0.262 pJ, and the band gates took 0.395 pJ, so the front end saved 0.16 pJ a conversion (energy bench, typical, first-cut core).

Select shorted to its own buffer
   The first macro run with the bootstrapped gates gave 251 of 256 flags at typical. The select's inner net svn and its buffered output SVN are one net to ngspice, which ignores case, so the nand and the buffer fought and SV never fell. The inner net was renamed.

Operating point with the bootstrapped gates on
   The band select is high at the operating point, and a bootstrap capacitor that is on has no DC path, so the trip and kick-back benches failed their operating point at slow_cold. A 1 Tohm shunt on every node (the [spice] options of signoff/nensign.toml) lets it converge, and moves a floating node by under 5 uV in a period.

Band and test lines at the freeze
   The reset line's fall drags the nodes, and through the units the band lines and the test line, while the nodes freeze (scratch waveform, typical: the test line 6 to 16 mV below VCM as RSTH crosses 1.5 V). A common offset of the band lines at the freeze acts exactly like kick-back, k per unit of imbalance, and the test line's offset moves only the P node. The test line's VCM gate was widened from 2 to 6 um: k_normal 0.00245 to 0.00231 and k_test 0.00309 to 0.00289 (kick-back bench, typical, first-cut core). With the revised core and its lighter reset line the bench reads 0.0016 in both modes on the drawn core.

Benches
~~~~~~~

Search records garbled at slow_cold
   The trip bench for flag 1 stopped on "garbled record" at slow_cold, because ngspice printed a stop message inside an echoed record. The searches now append their records to a file of their own, and a run that wrote none fails.

Kick-back bench start
   The kick-back bench started with CLK high, so the boosted reset line had to hold the nodes at the operating point, which it cannot do at DC, and the operating point failed at slow_cold. It now starts with CLK low and the nodes at VRST, as the macro bench does.

Switch bench hold
   With phase_gen's new done input tied low, the switch bench's hold lasted until the time-out, so its band steps at CLK rise + 1.7 ns landed while the input gates were still on and the residual read 1.79 units at slow_cold. A source now stands for the core's done, 0.75 ns after CLK rises.

Stress bench and inline comments
   The stress and energy benches read the top cell, and an instance line with a "$" comment lost its cell name, so the reset booster's devices were left out of the stress figures. Both parsers now cut the line at "$".

Threshold searches bracketed around the expected figure
   The mismatch, trip and offset benches no longer try the ends of a bracket. Each one halves a bracket around the figure that it expects, and a final interval that still touches an end that no trial has verified counts as a miss. The neighbouring bracket of the same width is then searched in the same transient from the last trial, up to a fixed number of widenings, and the bench fails when the threshold lies beyond the last one or beyond the input range. The resolution is unchanged: 0.0094 units on the mismatch bench, 0.01 units on the trip bench and 0.0031 units on the offset bench. search.replay repeats every recorded step and fails on any trial that breaks the rule.

   .. list-table::
      :header-rows: 1

      * - Bench
        - First bracket
        - Widenings
      * - mismatch
        - 0 +/- 1.2 units, 8 halvings
        - 1, out to +/-2.4 units, with every trial's band voltages checked against VCM +/- 0.4 V
      * - trip, each mode
        - -0.015 +/- 0.04 units, 3 halvings
        - 6, out to +/-0.4 units on TVT, and in normal mode from -0.2 units, where the searched band reaches the end of its input range, to +0.445 units
      * - offset
        - 0 +/- 0.4 units, 8 halvings
        - 2, out to +/-1.6 units

   The four flags of the mismatch bench share every conversion, so a sample costs as many steps as its slowest flag needs. For ideal comparators whose thresholds scatter normally about zero (4,000 drawn samples a case), the expected conversions over 30 samples, with the two discarded conversions of each sample, are:

   .. list-table::
      :header-rows: 1

      * - Half-width
        - Halvings
        - Sigma 0.44 units (present comparator)
        - Sigma 0.06 units
      * - 1.2, both ends tried first
        - 8
        - 360
        - 360
      * - 0.3
        - 6
        - 441
        - 240
      * - 0.6
        - 7
        - 385
        - 270
      * - 1.2
        - 8
        - 306
        - 300

   Only +/-1.2 costs less than the end trials at the present scatter, so it was chosen, and the smaller scatter never widens it. The offset bench searches one threshold a run, so a narrower bracket pays there: +/-0.4 units gives 331 and 300 conversions over 30 samples at sigma 0.26 and 0.057 units, against 390 with the end trials.

   Each bench was run before and after the change on the same fixed seeds (signoff sim, typical, -j 2, 2026-12-24, drawn core, the earlier runs from a worktree of the parent commit). Core-seconds are the user and system time of the whole signoff sim run.

   .. list-table::
      :header-rows: 1

      * - Run
        - Conversions, end trials
        - Conversions, bracketed
        - Core-seconds, end trials
        - Core-seconds, bracketed
      * - mismatch, 6 samples
        - 12 a sample
        - 10 a sample
        - 582
        - 573
      * - trip, 4 flags
        - 60 a flag
        - 32 a flag (40 with the later read above the bracket)
        - 2422
        - 1148
      * - offset, 6 samples
        - 13 a sample
        - 10 a sample
        - 161
        - 135

   The mismatch runs shared the machine with other jobs whose load changed between them, and their samples took 85 to 106 s each in both runs. Sample 1's two decks, run again by hand in ngspice one after the other (2026-12-24), took 92.6 and 77.7 core-seconds. Each took about 14 s for the operating point and the two discarded conversions and about 7.7 s for every further conversion, so the two conversions saved are about 15 core-seconds a sample.

   The figures agree. The mismatch bench gave the same error_flag0 to 3 in all six samples, since no sample widened and the same midpoints were tried. The offset bench gave the same offset in five samples and one step (0.0031 units) apart in the sixth. The trip bench reads -0.010 units for every flag's normal-mode threshold and test-mode trip point, against -0.005, with a gap of 0.000 as before. Its gains are 0.9997, 1.0006, 1.0000 and 1.0006 against 1.0000, 1.0001, 1.0000 and 0.9999. The gain now comes from a chord from -0.175 to -0.005 units, and the end-trial runs' own steps at or below zero give the same gains within 0.0001, so the difference is the curvature of the paths over the wider span and not the reading. A second read of four conversions at +0.145 units after each mode's search now restores the span of the end-trial search, at 8 more conversions a flag (40 in all). The gains then read 1.0000, 1.0001, 1.0000 and 1.0000, and every threshold and trip point -0.010 units with a gap of 0.000 (trip bench, typical, signoff sim of 2026-12-24, the four flags at once, 1593 core-seconds).

Kick-back searches bracketed
   The kick-back bench restarts a run of three conversions for every step. It now halves a 25 mV bracket around the threshold that each mode's k at typical gives (k_normal 0.0020 and k_test 0.0018 in the CI run of 2026-12-23) in 7 steps, the same 0.2 mV a step as the 10 steps from +/-0.1 V, and goes on from its last trial in the neighbouring bracket on a miss, at most four times. That is 14 runs in place of 20 at typical. It read k_normal 0.00199834 and k_test 0.00184424 against 0.00201416 and 0.00184326 before, both within one step of 0.000037 (kickback bench, typical, signoff sim of 2026-12-24).

Trip figures set by the side the search comes from
   The first bracketed trip bench started each mode's search from a high flag, because the conversions thrown away at the start ran at trial 0, and it took the gain from the search steps alone. Flags 2 and 3 read -0.020 units against -0.005, and flag 3's gain read 1.0022 (trip bench, typical, signoff sim run of 2026-12-24). Within about 0.01 units of the threshold the decisions alternate from one conversion to the next, so a step's fourth decision repeats the flag that the step started from, and a search that enters that zone from above ends a step lower than one that enters from below. The search steps span only 0.02 to 0.03 units, about 1 mV at the nodes, where a few microvolts left over from the previous trial move the slope by 0.2 %. Each mode now reads the node pair once at -0.175 units, in four conversions that take in the two thrown away at the start or after TEST rises, so the search starts from a low flag and the gain has a lever of 0.16 units.

Split supplies and the top cell's neighbours
   The macro bench writes a copy of the top cell with one VDD port a block group. The first copy left out the other subcircuits of the top cell's file, so the behavioural top of the bench tests, which defines its loads beside it, failed on an unknown subcircuit. The copy now replaces the top cell in place. An element other than an instance on VDD stops the bench, because VDD is no net of the copy and the element would float.

Quoted miss records
   ngspice keeps the quotes of an echo inside a while loop, so the macro bench's miss records reached the reader quoted and were taken as garbled. The reader strips the quotes, as the searches' reader does.

Stress on the test line
   The stress bench ran the first ten reference vectors with TVT held at VCM, so the test line switch never saw TVT at VCM - 0.4 V under its boosted gate. The bench now runs tests/cases/stress_vectors.csv: the two warm-up vectors, every band and TVT from +0.4 V to -0.4 V and back in normal mode, the two reference vectors with the largest swing after the vectors before them (11 to 12 and 13 to 14, every band reversed, dot-product steps of 16.0 and 12.8 units), and the reversal again in test mode. That is 12 conversions in place of 11, and the two runs of the stress rows took 313 core-seconds against 247 before. The worst device is now the test line switch (xmux.xmn). The near-margin decision of reference vector 2 pulled two inner nodes of flag 0's latch 0.47 V below ground at fast, and no full-scale vector does, so they drop out of the boosted nets (133 devices in place of 136). The three devices on them read 1.427 V before and 1.422 V after, under the new worst. Largest V_GS and V_GD by block, from the waveforms of both runs (signoff sim, 2026-12-24):

   .. list-table::
      :header-rows: 1

      * - Block
        - fast, before
        - fast, after
        - ff 1.08 V 125 C, before
        - ff 1.08 V 125 C, after
      * - band switches
        - 1.499, 1.490
        - 1.507, 1.492
        - 1.161, 1.129
        - 1.161, 1.131
      * - boosters of BB, BC and BT
        - 1.445, 1.459
        - 1.444, 1.460
        - 1.171, 1.178
        - 1.195, 1.224
      * - reset line booster
        - 1.355, 1.408
        - 1.355, 1.408
        - 1.106, 1.138
        - 1.106, 1.139
      * - core
        - 1.427, 1.427
        - 1.427, 1.427
        - 1.153, 1.153
        - 1.153, 1.153
      * - test_mux
        - 1.446, 1.394
        - 1.574, 1.572
        - 1.170, 1.132
        - 1.251, 1.250

Decision bench calibrated inside its measured transient
   The decision bench ran two short transients of four periods each to calibrate its drive and then a measured one of seven, about 15 periods a run, and it runs 12 times in each of the two configurations. Its band drives are now B-sources whose gain, offset and skew are DC sources, and one transient stops 1.5 ns after the clock edges of conversions 2 and 4, while every band window is closed, reads the node pair of flag 0 before the edges of conversions 1 and 2 and then 3 and 4, and alters the three sources. Conversions 5 to 8 are measured, so a run lasts 8.9 periods, and the measured conversions follow two conversions at the first correction where they followed two at the final one. Every figure moved by less than 0.12 ps, 1.1 uV or 0.0002 pJ (signoff sim of both decks, each corner a run of its own, -j 1, eight side by side, 2026-12-24); the largest changes are listed below. The three runs of a corner took 124 to 142 s of processor time against 211 to 248 s.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Largest change, corner and dcm
        - Before, after
      * - delay_ns
        - typical, -0.2 V
        - 0.43067, 0.43056
      * - clk_to_flag_ns
        - typical, -0.2 V
        - 0.57127, 0.57116
      * - hold_margin_ns
        - slow_cold, -0.2 V
        - 0.62587, 0.62595
      * - timeout_margin_ns
        - fast, 0 V
        - 0.10055, 0.10066
      * - flag_hold_ns
        - none
        - equal in every printed digit at every corner
      * - vdiff_mv
        - slow, -0.2 V
        - 1.9999, 1.9988
      * - core_energy_pj
        - fast, +0.2 V
        - 3.2485, 3.2487

Trip bench steps of two conversions
   A step of the trip bench's searches and the read after each search take four conversions, three of them for the band or test line to forget the previous trial, and the two modes of a run take 42 conversions. A copy whose steps took two, with the gain reads before each search kept at four (two of them for the TEST pin to settle in test mode), was run at typical for all four flags: every step decided as before, every node-pair read moved by less than 1 uV (0.00003 units), and the printed figures were equal in every digit, threshold_normal_units and trip_test_units -0.01, gap_units 0 and gain 1.0000, 1.0001, 1.0000 and 1.0000 (signoff sim of both benches, four flags side by side, 2026-12-24). Its four runs took 899 s of processor time against 1,495 s. It is not taken, because the locked test_trip row states its bisection at four conversions a step.

Shorter runs that moved a figure
   Two more cuts were tried and not taken (signoff sim, typical, 2026-12-24). The kick-back bench reading its flag at the second conversion of each restarted run in place of the third gave k_normal 0.00046 and k_test 0.00023 against 0.00200 and 0.00184, and a read at the fourth gave 0.00046 and 0.00026 (the same runs and one more, 2026-12-24). The figure follows the parity of the conversion read and not its settling: near the threshold the decisions alternate (as on the trip bench), so the previous decision moves the threshold, and a search on the third conversion finds one edge of that band where a search on the second or fourth finds the other. The band is about 0.0015 units per unit of imbalance wide in normal mode, 0.012 units or about 0.4 mV at the node pair, a memory of the previous decision that the reset leaves. The row stays on the third conversion, the edge farther from zero, and both edges are within 0.0025; the memory's cause in the comparator or the reset is open. The mismatch bench discarding one conversion in place of two moved 2 of its 120 figures, sample 19's error_flag2 by one step (-0.4078 to -0.3984 units) and sample 22's error_flag3 by two (0.0047 to -0.0141), where one step is allowed; its first trial, the base vector, is then decided at the second conversion, before the gate boosters have settled. It saved 9 % of the bench's processor time (2,371 s against 2,601 s for 30 samples).

CI time
   The CI run of 2026-12-23 took 3,076 s on a clean clone with 8 cores, and at about 10 s a whole-macro conversion the macro runs and the threshold searches alone came to about 295 core-minutes. The cuts that keep every row, corner and sample count are function_250 at the slow corners only (the lock's change), the energy split printed by the macro bench, the stress bench on full-scale reversals, bracketed searches in the mismatch, trip, offset and kick-back benches, and the model's block simulations once a run (make model-params, whose include the model row reads). A measurement run of make test on those cuts (8 cores, 2026-12-24, doc/ci_time.py) took 2,402 s of wall time and about 14,300 core-seconds: macro 3,350, mismatch 2,760, trip 1,748, decision 1,035 and again 1,107 in the core's configuration, the P/N swap fault 971, offset 836, kick-back 669, switch 376, model 346 and 216 for its parameters, stress 272, timeout 240, the matrix-writer fault 235 and flow 139. The rows took 1,609 s and the faults 500 s. Its figures equal those of the CI run of 2026-12-23 but for the stress rows (new vectors), test_trip for flag 0 (0.00 units against 0.01, one step) and function_250 at slow_cold (195 flags against 196). The only change to that macro run is the supply a block, which leaves the circuit as it was and changes the order in which the solver takes it, and the stretch row misses either way. Three causes of wall time were then removed. The P/N swap fault ran the decision bench's 12 runs two at a time, so it is aimed at timeout_others, which runs the same core in 4 runs and counts flag 2 wrong in every conversion (8 of 12 flags at fast, signoff sim of the patched copy, 2026-12-24). The kick-back bench's single 669 s run was the last to end, so its two modes run side by side (the same k_normal 0.00199834 and k_test 0.00184424). A CI run with the two configurations side by side (clean clone, 8 cores, 2026-12-24) took 2,104 s, with the macro's rows 1,823 s and its faults 133 s. The rows ran 214 s longer than alone, because the first minutes ran up to 20 simulations on 8 cores, so the wall time gained nothing over the core's 193 s alone, and each run's length no longer measured its core-seconds. make test therefore runs the configurations one after the other.

   With the decision bench calibrated inside its measured transient, the CI run of 2026-12-24 started at 07:32 UTC took 1,563 s of wall time and 10,873 core-seconds (clean clone, 8 cores), with every figure as before; the decision bench took 521 and 580 core-seconds in its two configurations against 1,299 and 1,563. The benches that did not change also ran 30 % shorter than in the earlier CI run of the day, so the machine accounts for much of the rest, and at that run's speed the total would be about 15,600 (README, CI time). The decision bench then learnt to print no figure when a calibration stop comes after the next band window opens or the run ends before tstop (the same figures at typical, and a copy with a wrong stop number printed none, signoff sim, 2026-12-24), and the CI run started at 08:05 UTC took 1,617 s and 10,935 core-seconds with every figure as before.

Solver settings
^^^^^^^^^^^^^^^

Every run uses the [spice] options of signoff/nensign.toml (gear, reltol 1e-4, the 1 Tohm shunt), and the macro deck steps at most 50 ps. A conversion of the whole macro costs about 8 core-seconds (macro bench, typical, 2026-12-24). Cheaper settings were first tried on a copy of the typical macro deck cut to eight vectors (scratch, typical, 2026-12-24, each run beside up to two others). There 86 % of the time went to the PSP device load, with 3.8 Newton iterations a time point and 26 % of the time points rejected. Each setting below is added to the present one.

.. list-table::
   :header-rows: 1

   * - Setting
     - Core-seconds
     - Time points, rejected
     - vdd_power_mw
     - input_charge_pc
   * - present
     - 86
     - 5069, 1310
     - 0.99726
     - 0.32976
   * - reltol=2e-4
     - 67
     - 3945, 973
     - 0.99675
     - 0.33015
   * - reltol=3e-4
     - 60
     - 3395, 798
     - 0.99643
     - 0.33125
   * - chgtol=2e-14
     - 71
     - 3992, 954
     - 0.99687
     - 0.33031
   * - chgtol=1e-13
     - 50
     - 2485, 518
     - 0.99400
     - 0.33398
   * - abstol=1e-11
     - 84
     - 5076, 1311
     - 0.99726
     - 0.32984
   * - max step 20 ps
     - 95
     - 5792, 1287
     - 0.99764
     - 0.33126
   * - max step 40 ps
     - 87
     - 5154, 1291
     - 0.99748
     - 0.33038
   * - klu
     - 75
     - 5073, 1312
     - 0.99726
     - 0.32976

reltol and chgtol both widen the truncation-error check, so they buy time points at the same cost in the figures. A shorter max step adds points and a longer one saves none, abstol changes nothing, and maxord=3 gave the present run to the last digit. KLU solves the same equations with fewer core-seconds a Newton iteration. Run alternately on the same deck it took 88 and 80 core-seconds against 107 and 95 for the present solver, which also shows how far the machine's load moves a core-second figure. ngspice 45 refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), which the model bench's noise deck uses. An `option sparse` ahead of `noise` in that deck restores it (scratch deck).

reltol=2e-4 and KLU were then run on the full benches against the present setting (signoff sim, -j 1, 2026-12-24). The decision figures are given for dcm = -0.2, 0 and +0.2 V, and the macro's core-seconds cover its 200 and 250 MS/s decks. "Same" means equal in every printed digit.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - Present
     - reltol=2e-4
     - klu
   * - macro, flags_correct at 200 and 250 MS/s
     - typical
     - 256, 256
     - 256, 256
     - same
   * - macro, vdd_power_mw
     - typical
     - 0.998262
     - 0.997883
     - 0.998264
   * - macro, input_charge_pc
     - typical
     - 0.500414
     - 0.501788 (over)
     - 0.500403
   * - macro, flags_correct at 200 and 250 MS/s
     - slow
     - 256, 199
     - 256, 197 (over)
     - same
   * - macro, vdd_power_mw
     - slow
     - 0.806603
     - 0.806444
     - same
   * - macro, input_charge_pc
     - slow
     - 0.710884
     - 0.711618
     - same
   * - decision, delay_ns
     - typical
     - 0.430669, 0.400025, 0.397013
     - 0.432869, 0.402862, 0.391941 (over)
     - same
   * - decision, clk_to_flag_ns
     - typical
     - 0.571269, 0.540625, 0.537613
     - 0.573770, 0.543762, 0.532741 (over)
     - same
   * - decision, flag_hold_ns
     - typical
     - 0.38615, 0.38621, 0.38623
     - 0.38640, 0.38646, 0.38648
     - same
   * - decision, hold_margin_ns
     - typical
     - 0.432900, 0.436169, 0.432029
     - 0.430901, 0.433508, 0.437219 (over)
     - same
   * - decision, timeout_margin_ns
     - typical
     - 0.107101, 0.130088, 0.135570
     - 0.107747, 0.133094, 0.139267 (over)
     - same
   * - decision, delay_ns
     - slow
     - 0.675161, 0.638723, 0.633150
     - 0.675160, 0.638718, 0.633145
     - same
   * - decision, clk_to_flag_ns
     - slow
     - 0.875461, 0.839023, 0.833450
     - 0.875460, 0.839018, 0.833445
     - same
   * - decision, flag_hold_ns
     - slow
     - 0.60138, 0.60163, 0.60175
     - 0.60138, 0.60163, 0.60175
     - same
   * - decision, hold_margin_ns
     - slow
     - 0.692394, 0.697577, 0.698990
     - 0.692395, 0.697602, 0.699005
     - same
   * - decision, timeout_margin_ns
     - slow
     - 0.158920, 0.188264, 0.189722
     - 0.158920, 0.188258, 0.189722
     - same
   * - mismatch, error_flag0 to 3 of 6 samples
     - typical
     - 24 figures
     - 1 moved by 2 steps (over)
     - same
   * - mismatch, error_flag0 to 3 of 6 samples
     - slow
     - 24 figures
     - 6 moved by 1 to 18 steps (over)
     - 1 moved by 2 steps (over)
   * - kickback, k_normal and k_test
     - typical
     - 0.00201416, 0.00184326
     - 0.00201416, 0.00186768
     - same
   * - core-seconds, macro
     - typical, slow
     - 1083, 972
     - 1006, 869
     - 1012, 845
   * - core-seconds, decision
     - typical, slow
     - 236, 252
     - 209, 238
     - 207, 195
   * - core-seconds, mismatch
     - typical, slow
     - 611, 650
     - 538, 460
     - 543, 449
   * - core-seconds, kickback
     - typical
     - 533
     - 453
     - 483

The mismatch figures that moved, in units (present, then the new setting), are sample 5's error_flag0 at typical under reltol=2e-4 (-0.5953, -0.6141), and at slow under reltol=2e-4 sample 3's error_flag0 (-0.0516, -0.0703), sample 4's error_flag0 (0.8109, 0.8203), sample 5's error_flag0 (-0.7641, -0.7828), error_flag2 (1.0641, 0.8953) and error_flag3 (0.7641, 0.7828), and sample 6's error_flag0 (0.4078, 0.4359). Under KLU only sample 5's error_flag0 at slow moved, from -0.7641 to -0.7828 units, exactly as under reltol=2e-4, so that search sits within round-off of one of its decisions.

Neither setting is taken, and the [spice] options stay as they are. reltol=2e-4 moves the input charge at typical by 0.0014 pC, takes two flags off the 250 MS/s figure at slow, moves the decision times at typical by up to 0.005 ns and six mismatch figures by more than a step, and raises k_test by 0.00002 (two steps of its search). On the full typical deck it saved nothing at 200 MS/s (551 core-seconds against about 545) and 15 % at 250 MS/s, although it saved 22 % of the time points on the eight-vector copy, so a short copy is not a fair screen for a tolerance. KLU keeps every macro, decision and kick-back figure and saves about a tenth of the core-seconds of those benches, but the one mismatch figure moved by two bisection steps where one is allowed. KLU also made the switch bench at slow_cold slower, 377 core-seconds against 326, with the same figures apart from t_line_mv (54.7594 against 54.7595 mV). Beyond the table only the switch bench was rerun. The trip, droop, stress, energy, offset, timeout and model benches and signoff/core.toml were not, because no setting was taken.

Power
~~~~~

The energy split comes from the macro bench, which puts every block group of the top cell on a supply of its own, so the split and the power row come from one run (typical, 64 reference vectors). Until 2026-12-23 a separate energy bench ran the same deck again for it. The power row stays open.

.. list-table::
   :header-rows: 1

   * - Step
     - Core
     - Reset line
     - Boosters
     - Band gates
     - test_mux
     - phase_gen
     - Total
   * - first cut
     - 1.627
     - 1.018
     - 0.841
     - 0.000
     - 0.378
     - 0.656
     - 4.520 pJ, 0.904 mW
   * - bootstrapped band gates
     - 1.627
     - 1.017
     - 0.403
     - 0.395
     - 0.262
     - 0.658
     - 4.361 pJ, 0.872 mW
   * - revised core (schematic)
     - 1.726
     - 0.632
     - 0.411
     - 0.395
     - 0.262
     - 0.808
     - 4.234 pJ, 0.847 mW
   * - revised core, drawn
     - 2.215
     - 0.591
     - 0.411
     - 0.395
     - 0.262
     - 0.869
     - 4.742 pJ, 0.948 mW
   * - latch cleared early, drawn
     - 2.435
     - 0.591
     - 0.411
     - 0.395
     - 0.262
     - 0.897
     - 4.991 pJ, 0.998 mW

The bootstrapped band gates saved 0.16 pJ and the equalizing reset 0.39 pJ, but the detect, the NAND latches and the stronger CMP drivers that the CLK-to-flag row needed cost 0.25 pJ, and the drawn core's wiring (648 fF in all, 46 fF on CMP) adds 0.55 pJ in the core and phase_gen. A single bootstrapped gate takes 0.036 to 0.042 pJ for sizes from 4 um with an 8 um capacitor to 5 um with 10 um (scratch one-gate deck, typical), so shrinking them has little to give. The early clear of the latch that function_corners needed at slow costs 0.25 pJ (energy bench, typical, drawn core, signoff sim run of 2026-12-23): a flag that stays high now falls and rises again in each conversion on its 20 fF load, the clear gate switches every conversion, and CMP carries four more gates and 10 fF more wire. The remaining candidates are the neutralizing capacitors on CMPD, the delay cells of the time-out, and a booster that does not precharge its line before the kick.

Crossings
~~~~~~~~~

Each block's shortest bench is run once at the crossings of benches/crossings.toml by `make crossings`, outside CI, on the drawn core (run of 2026-12-23 with the latch cleared early; switch, droop and stress read as on the commit that added the drawn core). The stress figures of the crossings come from the first ten reference vectors, before the stress bench moved to full-scale reversals. slow_cold is ss, 1.08 V, -40 C with wcs passives; ff_hot_low is ff, 1.08 V, 125 C with bcs passives; ss_bcs_hot is ss, 1.08 V, 125 C with bcs passives; ff_wcs_cold is ff, 1.32 V, -40 C with wcs passives. The macro itself was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - slow_cold
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - decision, delay_ns (worst dcm)
     - 0.9
     - 0.607
     - 0.444
     - 0.674
     - 0.295
   * - decision, clk_to_flag_ns
     - 0.9
     - 0.824
     - 0.583
     - 0.874
     - 0.403
   * - decision, flag_hold_ns
     - at least 0.2
     - 0.623
     - 0.392
     - 0.598
     - 0.269
   * - decision, hold_margin_ns
     - at least 0
     - 0.626
     - 0.443
     - 0.691
     - 0.284
   * - switch, ron_max_ohm
     - 500
     - 318
     - 278
     - 361
     - 147
   * - switch, residual_units
     - reported
     - 0.073
     - 0.007
     - 0.021
     - 0.006
   * - switch, t_line_mv
     - printed
     - 54.8
     - 60.2
     - 59.5
     - 65.0
   * - droop, droop_diff_mv
     - +/- 0.3
     - 0.0003
     - 0.0174
     - 0.0001
     - -0.0004
   * - kickback, k_normal
     - +/- 0.0025 (held at typical)
     - 0.0009
     - 0.0056 (over)
     - 0.0031 (over)
     - 0.0024
   * - kickback, k_test
     - +/- 0.0025 (held at typical)
     - 0.0036 (over)
     - 0.0056 (over)
     - 0.0045 (over)
     - 0.0022
   * - stress, vgs_max_v and vgd_max_v
     - 1.65
     - 1.360, 1.349
     - 1.171, 1.178
     - 1.187, 1.191
     - 1.490, 1.475

With the latch cleared early, CLK to flag is met at every crossing (0.874 ns at ss_bcs_hot), and the flag's first move after CLK stays above 0.2 ns at ff_wcs_cold. The kick-back constant is over the typical budget at slow_cold (test mode), ff_hot_low and ss_bcs_hot, where the neutralization tuned at typical no longer matches the pair's charge. At typical it reads 0.0020 and 0.0018 after the change, against 0.0016 before, because the clear gates and their wire slow the CMP edge that the neutralization follows; its cause at the crossings was analyzed with the model bench's parameter stage (signoff sim of benches/crossings.toml at each crossing, 2026-12-23), which bisects the comparator's own offset on the decision bench's core and takes k net of it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Comparator offset
     - Net k, normal
     - Net k, test
   * - slow_cold
     - 0.49 mV
     - 0.0003
     - -0.0028
   * - ff_hot_low
     - 1.01 mV
     - -0.0015
     - -0.0015
   * - ss_bcs_hot
     - 0.86 mV
     - -0.0002
     - -0.0071

The kick-back bench divides flag 1's whole threshold by its imbalance of 8 units, so the offset alone reads as 0.0018 to 0.0038 there. Net of it, normal-mode kick-back is within the budget at every crossing, and what is left over the budget is the test mode at slow_cold and at ss_bcs_hot. It is listed in signoff/pending as kickback_crossings, because the kick-back row is held at typical while the macro runs at every corner.

The test trip at slow_cold (trip bench, flag 1) stopped with the normal-mode threshold outside its bracket of +/-0.16 units: flag 1 read high at both ends. With the bootstrapped front end and the first-cut core it gave a gap of 0.00 units and a gain of 1.023 there (schematic core, run of the same day before the core was revised). The cause on the drawn core was not found, and the case is listed in signoff/pending as trip_slow_cold.

With the bracketed search (trip bench, flag 1, slow_cold, signoff sim run of 2026-12-24) the normal-mode search widened three times and read high at every trial down to -0.1925 units, next to the end of band 4's input range at -0.2 units, so the bench now stops there with the threshold below its reach. The node difference before the clock fell only from +3.58 mV at -0.015 units to +1.20 mV at -0.1925 units, 13 mV a unit against 33 at typical, while the test-mode search found the trip point at -0.050 units after one widening, where the decisions alternate at -0.75 mV. At that slope the normal-mode threshold lies near -0.34 units.

Model and logic
---------------

Decision time read with a flag already high
   The model bench first timed each decision after one of the same sign, and read tau as 33 ps and the CLK-to-flag time at 2 mV as 0.537 ns (model bench, typical, drawn core). With the early clear such a flag falls and rises again within the conversion, while the model moves a flag only when it changes. The bench now puts a -8 mV conversion before each timed one and measures the rise from low, which gives 22 ps and 0.549 ns.

Kick-back figure carries the comparator's offset
   The kick-back bench divides flag 1's whole threshold by its imbalance of 8 units, so the comparator's own offset of +0.495 mV (0.015 units, model bench, typical) reads as k = 0.0018 in both modes. The model bench subtracts the offset it bisects on the decision bench's core and finds k = 0.00029 units per unit in both modes. The kick-back row is still held on the kick-back bench's figure, which bounds the sum. The crossings' kick-back figures were not split this way.

Unknown-output check in Icarus
   `$isunknown` returned 1 for a concatenation of known zero bits in Icarus 13, so the reset test flagged every cycle. The test now reduces the outputs with an XOR and compares the result with 1'bx.

Flag record of the controller bench
   The bench first kept 65,536 conversions of flags, and the scan bench of 282 frames ran past it, so every tally became unknown. The record is now a ring of 4096 conversions, longer than any frame.

Route violations read from the log
   A pattern on the detailed router's log line missed "Number of violations = 0." because of its closing period. The flow now reads detailedroute__route__drc_errors from the route step's metrics, and a missing key fails the flow.

Rate margin at ss with bcs passives at 125 C
   Every flag is correct up to 200 MS/s there, but 240 of 256 at 225 MS/s, 201 at 250, 235 at 275 and 183 at 300 MS/s (`make rate-sweep`, 2026-12-23). Of the 165 missed flags 153 read the same wrong value at both read instants, so they are wrong decisions and not late flags. The shorter phases at those rates leave less time for the band lines and the reset, which is the likely cause, but it was not analysed. At typical every flag is correct up to 300 MS/s.

VCM through 5000 ohm
   With VCM behind 5000 ohm the macro missed 4 and 5 flags of 256 at typical and slow, mostly flag 1 read low where it should be high (`make reference-sweep`, 2026-12-23). Through 1000 ohm every flag was correct. The dummies and the band gates draw their charge from VCM, so its source impedance acts like the band lines' lag, but the cause was not analysed.

Sweep runs labelled failed
   The first rate sweep labelled every run failed, because its reader split signoff's summary line on commas where the fields are separated by a comma and a space. The runs themselves were good. The reader was fixed, tested, and the table rebuilt from the saved logs. A reference sweep without an explicit period also ran the 250 MS/s point of the macro bench's stretch row, doubling each run, so the sweep now passes the period.

Scan steps against the model's noise
   The model's noise is about 0.005 units, so a 5 mV step put only about two points on each flag's transition, too few for the fit. The scan bench now steps 10 mV over +/-0.35 V and 1 mV within 20 mV of each trip found on the first pass.

First cut: core
---------------

Neutralizing device leaked through its gate
   A thin-oxide NMOS on each input, whose channel vanishes as the input channel forms, leaked 0.83 nA at ss and 125 C for 8 um2 of gate at 1.05 V (scratch DC run), about 3.4 mV of droop over the float against 0.3 mV. The neutralization was changed to a MIM capacitor on each input that returns the input pair's channel charge when CMP rises.

Neutralizing capacitor driven straight from CMP overshot
   CMP delivers its charge in about 100 ps while the pair draws its charge over about 400 ps, so k came out at -0.026 (scratch kick-back bench, typical). The capacitors are driven through a slow local inverter from CMPB. k is sensitive to that inverter's drive (1 um gives +0.0018, 1.5 um gives -0.0017), so it must be retuned when CMP, CMPB or the band switches change.

Decision too slow at slow_cold
   The latch regenerated weakly at mid-rail at 1.08 V and -40 C, and the NOR latch's series pull-up was slow, giving 0.90 to 0.94 ns (scratch decision run, slow_cold). A narrower first-stage tail for more first-stage gain, a stronger PMOS side in the second stage and the two-finger NOR brought it to 0.72 ns (decision bench, slow_cold).

Wrong decision at 2 mV from unequal latch loading
   The comparator outputs were loaded by different NOR sizes, so at slow_cold a 2 mV input was decided wrongly (scratch decision run). Both sides now drive the same cell.

Reset switch injection
   A first reset switch of 4 x 10 um gave 77 mV of injection and a heavy RSTH load (scratch, typical). It was cut to 4 x 8 um, and later to 2 x 8 um on a higher boost (see Power).

Threshold spread set by the second stage
   The first cut gave a threshold sigma of 0.17 to 0.34 units per flag (mismatch bench, typical, 4 samples) against a budget of 0.060. A one-comparator scratch bench with mismatch switched on for one group of devices at a time (typical, 6 samples) split the 6.23 mV at the nodes into 4.90 mV from the second-stage input devices (2 um / 0.13 um), 3.32 mV from the PMOS latch pair, 1.77 mV from the input pair and less than 0.3 mV from the rest. The latch regenerated almost as soon as CMPB fell, when the first stage had built a gain of only about 4. Three sizings of the second stage were tried:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Second stage
        - Scratch sigma
        - Result
      * - 1
        - tail 3 um, latch PMOS 2 um, input NMOS 6 um / 0.2 um
        - 1.59 mV
        - rejected, decision 1.44 ns at slow with dcm = +0.2 (the input devices released only once FP and FN fell below the pair's floor at high common mode)
      * - 2
        - tail 12 um, latch PMOS 6 um / 0.15 um, input NMOS 3 um / 0.2 um
        - 1.88 mV
        - rejected, comparator energy up 11 %
      * - 3
        - tail 6 um, latch PMOS 4 um / 0.15 um, input NMOS 2 um / 0.2 um
        - 3.20 mV (0.105 units)
        - reverted, flags late at slow (below)

   Attempt 3 gave the magnitude of the mean plus 3 sigma of 0.39, 0.44, 0.39 and 0.56 units for flags 0 to 3 on 30 samples (CI signoff run, typical), against 0.60, 0.55, 0.60 and 0.59 for the first cut, so the rows were still missed. It also slowed the decision for large inputs, and with CMP 0.24 ns behind CLK at slow the flags of 11 vectors were not latched by CLK rise + 0.9 ns (macro bench, slow, 245 of 256 flags). The first-cut second stage was restored. A faster first stage (tail 3 um) raised the scratch sigma to 4.48 mV, because the gain comes from the integration time. Meeting the rows needs more first-stage gain before the latch fires, or a preamplifier, within the pin timing at slow.

Decision memory from the SR latch
   At a fixed input 0.007 units from the threshold, consecutive decisions alternated (trip bench, typical). The input capacitance of a NOR pin depends on the state of the gate's other input, so the latch loads the comparator outputs unequally after each decision and moves the next threshold by about 0.11 mV either way (scratch, typical). A spare NOR on each output balanced the load and cut the effect by 75 %, but raised the decision time at slow to 0.96 to 1.0 ns, so it was reverted. The effect is 0.004 units and stays open.

First cut: front end
--------------------

Booster gave no boost
   The output switch's gate was pulled down through a diode clamp and fell too slowly, so the kick arrived before the line was precharged (scratch booster deck, typical). The gate is now pulled hard to ground for the precharge and then left floating, so the kick lifts it through the channel and V_GS stays near VDD.

Booster pump with floating nodes
   A cross-coupled pump left nodes with no DC path, so the operating point failed at every temperature, and at slow_cold it locked with a node near 3.2 V (scratch booster deck). The pump is lifted only for the precharge window and held at VDD by a kit high-resistance poly resistor, and a PMOS gated by the line refills the kick capacitor.

Tank-capacitor booster too costly
   A booster with a tank capacitor worked but took 0.55 pJ a line (scratch, typical). An NMOS precharge switch with a pumped gate takes about 0.43 pJ a line.

Faster booster turn-off collapsed the boost
   Pulling the line down before the kick was taken back dumped the charge, and the boosted level fell from 1.64 V to 1.32 V at typical (scratch timing runs). Reverted.

Band PMOS on before the VCM gate opened
   At slow_cold the band switch's PMOS select turned on while the VCM gate still conducted (scratch timing run). The PMOS select is delayed by one long kit delay cell.

RSTH booster too small for the real reset switches
   The first reset switches carried about 0.5 to 0.64 pF of gate, against the 26 fF first assumed, and took five boosters in parallel at about 2 pJ a conversion (see Power).

t_hold spread of the kit delay cells
   The kit delay cells spread about 2.2 times between fast and slow. Keeping t_hold at least 0.6 ns at fast (0.62 ns) gives 1.41 ns at slow against the planned 1.1 ns (scratch timing runs). The decision at slow takes 0.72 ns, so the hold still follows it by more than 0.15 ns, but the reset window and the bands' return to VCM are shorter at slow than planned.

First cut: matrix and benches
-----------------------------

Floating top plates at the operating point
   The matrix nodes have no DC path before the first reset, so the operating point and ngspice's transient fallback failed with every node at NaN (macro bench, typical). The benches set the top plates to VRST with .ic, or start with uic, and discard the first two conversions.

Missed stops in the searches
   `stop when time = X` missed X when the time point was off by the last bit, and the transient ran on to its end (scratch trip run). Stops are written as `stop when time > X`, and each is deleted before the next is set.

Control-language traps
   `compose ... values 0.1 -0.2` reads the pair as a subtraction, and `>` inside `let` is an output redirect (scratch runs). Vectors are built element by element and comparisons use `gt`. A circuit node named `test` or `period` shadowed control vectors of the same name, so the benches use other names.

Mismatch bracket too narrow
   With a bracket of 0.32 units, 2 of 4 mismatch samples ended outside it (mismatch bench, typical, 4 samples). The bracket was widened to 0.64 units in 7 steps, and in the revision to 1.2 units in 8 steps, because 3 of 30 first-cut samples on the revised core fell outside 0.64 units (mismatch bench, typical, schematic).

First cut: power
-----------------

The first cut drew 1.215 mW at typical against the 0.8 mW limit (macro bench, typical), 6.1 pJ a conversion against 4.0. A scratch copy of the macro deck with eight vectors and one supply a block split it into 2.09 pJ for the RSTH drivers, 1.10 pJ for the band and test-line boosters, 0.40 pJ for test_mux, 0.75 pJ for phase_gen and 1.60 pJ for the core. Three attempts were made.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Scratch energy
     - Macro bench, typical
   * - 1
     - One booster with a 24 um kick capacitor lifts RSTH to about 1.6 VDD, and the reset switch is cut from 4 x 8 um to 2 x 8 um a node
     - 4.80 pJ
     - 0.964 mW, 256 flags
   * - 2
     - The test line's second VCM gate moves onto the band VIN line BV, which has the same phase, and its own booster is removed
     - 4.49 pJ
     - 0.911 mW, 256 flags
   * - 3
     - The BV kick capacitor grows from 9 um to 9.6 um to restore the band switch's R_on after attempt 2
     - 4.50 pJ
     - 0.891 mW, 256 flags

Attempt 2 alone raised the band switch's R_on at slow_cold to 517 ohm (switch bench), because the extra gate on BV lowered its boost from 1.674 V to 1.630 V at typical, and attempt 3 brought it back to 435 ohm. A 19 um RSTH kick capacitor saved a further 0.1 pJ but reached only 1.59 V at slow_cold, where the reset time constant became 0.245 ns against 0.2 ns, so 24 um was kept. Attempts 1 to 3 ran with the second-stage sizing that was later reverted (see Core). With the first-cut comparator restored, the same front end gives 0.904 mW (scratch copy of the macro deck with every vector, typical). A fourth attempt let one decode in test_mux drive both the BV and BC boosters, whose windows are complementary, cut the delay cells in the booster paths from five to three and retuned the kick capacitors. It gave 0.883 mW and lowered R_on at slow_cold to 348 ohm, but the break-before-make gap at T/2 at fast fell from 101 ps to 27 ps, so it was not carried into the design. With the 0.2 ns common-mode reset time constant the RSTH line cannot cost much less than 1 pJ, and the booster and select logic has little more to give, so the remaining 0.45 pJ must come from the core (1.6 pJ against 1.3 pJ budgeted) and phase_gen (0.66 pJ against 0.6 pJ). The power row stays open.

Reset line overlapping the band switch
   RSTH fell about 0.25 ns after RST and took about 0.5 ns, so it still conducted when the bands returned to VIN at T/2 + 0.2 ns and part of the band step was lost (droop bench waveform, slow). With one booster sized to the line, RSTH is below 0.8 V 88 to 152 ps before the VCM gates open (scratch macro, every corner).

Test-mode kick-back row lost after the power changes
   The kick-back bench gave k_test = 0.0017 in the first cut and 0.0030 after the power attempts (CI signoff run, typical), against a budget of 0.0025, while k_normal stayed at 0.0017. Three changes of the neutralization (inverter PMOS 1.3 um and 1.4 um, capacitor 4.2 um square) moved k_test by less than 0.0001 (kick-back bench, typical), so the extra 0.01 units of test-mode threshold on flag 1 does not come from the comparator's charge step. The power attempts changed how the test line is held and how fast RSTH falls, and the test line sits 15 to 25 mV below VCM when the nodes float (scratch macro, typical), which is of the size seen. The row stays open until the test line's level at the float is measured and fixed.
