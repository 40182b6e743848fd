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
   A first reset switch of 4 x 10 um gave 77 mV of injection and a heavy RSTH load (scratch, typical). It was cut to 4 x 8 um.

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
   The reset switches carry about 0.5 to 0.64 pF of gate, against the 26 fF first assumed. Five boosters in parallel drive RSTH, at a cost of about 2 pJ a conversion.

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
