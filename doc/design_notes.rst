Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic and name the bench and corner that gave them. Runs named "scratch" were made outside signoff on a reduced deck and are not kept.

Core
----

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

   Attempt 3 gave |mean| + 3 sigma of 0.39, 0.44, 0.39 and 0.56 units for flags 0 to 3 on 30 samples (CI signoff run, typical), against 0.60, 0.55, 0.60 and 0.59 for the first cut, so the rows were still missed. It also slowed the decision for large inputs, and with CMP 0.24 ns behind CLK at slow the flags of 11 vectors were not latched by CLK rise + 0.9 ns (macro bench, slow, 245 of 256 flags). The first-cut second stage was restored. A faster first stage (tail 3 um) raised the scratch sigma to 4.48 mV, because the gain comes from the integration time. Meeting the rows needs more first-stage gain before the latch fires, or a preamplifier, within the pin timing at slow.

Decision memory from the SR latch
   At a fixed input 0.007 units from the threshold, consecutive decisions alternated (trip bench, typical). The input capacitance of a NOR pin depends on the state of the gate's other input, so the latch loads the comparator outputs unequally after each decision and moves the next threshold by about 0.11 mV either way (scratch, typical). A spare NOR on each output balanced the load and cut the effect by 75 %, but raised the decision time at slow to 0.96 to 1.0 ns, so it was reverted. The effect is 0.004 units and stays open.

Front end
---------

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

Matrix and benches
------------------

Floating top plates at the operating point
   The matrix nodes have no DC path before the first reset, so the operating point and ngspice's transient fallback failed with every node at NaN (macro bench, typical). The benches set the top plates to VRST with .ic, or start with uic, and discard the first two conversions.

Missed stops in the searches
   `stop when time = X` missed X when the time point was off by the last bit, and the transient ran on to its end (scratch trip run). Stops are written as `stop when time > X`, and each is deleted before the next is set.

Control-language traps
   `compose ... values 0.1 -0.2` reads the pair as a subtraction, and `>` inside `let` is an output redirect (scratch runs). Vectors are built element by element and comparisons use `gt`. A circuit node named `test` or `period` shadowed control vectors of the same name, so the benches use other names.

Mismatch bracket too narrow
   With a bracket of 0.32 units, 2 of 4 mismatch samples ended outside it (mismatch bench, typical, 4 samples). The bracket is 0.64 units in 7 steps.

Power
-----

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
