.subckt phase_gen CLK DONE CMP CMPB RST EVAL VCMP VDD VSS

* comparator clocks
* The pin drives the nands directly, so that cmp follows clk by two gates. Two nands in
* parallel drive the inv_8, and cmpb has a nand and a buf_8 of its own for its heavier line,
* which keeps it about 75 ps behind cmp at slow.
x10 cmpn CLK holdb VDD VSS sg13g2_nand2_2
x11 cmpn CLK holdb VDD VSS sg13g2_nand2_2
x12 CMP cmpn VDD VSS sg13g2_inv_8
x13 cmpbn CLK holdb VDD VSS sg13g2_nand2_2
x14 CMPB cmpbn VDD VSS sg13g2_buf_8

* clock input
x1 clkb CLK VDD VSS sg13g2_inv_1
x2 clk clkb VDD VSS sg13g2_inv_2

* hold cell
* Set by the core's done or by the time-out, and cleared only once lategap has fallen after
* T/2, so that cmp cannot rise again while the nodes are reset.
x15 holdb DONE expire hold VDD VSS sg13g2_nor3_2
x16 hold clear holdb VDD VSS sg13g2_nor2_1
x17 clear clk lategap VDD VSS sg13g2_nor2_1

* time-out
* Ends the hold of a comparator that does not resolve. The third cell keeps it about 0.2 ns
* behind done at slow_cold, where the chain is fastest against a 2 mV decision.
x3 wait1 clk VDD VSS sg13g2_dlygate4sd3_1
x4 wait2 wait1 VDD VSS sg13g2_dlygate4sd3_1
x5 wait3 wait2 VDD VSS sg13g2_dlygate4sd1_1
x6 expire clk wait3 VDD VSS sg13g2_and2_1

* break-before-make gaps
x7 late clk VDD VSS sg13g2_dlygate4sd2_1
x8 lategap late VDD VSS sg13g2_dlygate4sd1_1

* reset, evaluation and reference phases
* The band select and VCMP take the hold from an inverter on holdb, so EVAL falls about 0.13 ns
* sooner than through the hold cell's nor2 at slow; at the clear, late and lategap have already
* fallen. VCMP's booster first only precharges the vcm gates' line to vdd, which overlaps the
* select's fall by about 40 ps at fast, and kicks it one delay cell later, after the select has
* fallen, so no delay cell stands in front of VCMP and the plates reach vcm before the nodes
* float even when the time-out ends the hold at slow.
x21 holdx holdb VDD VSS sg13g2_inv_1 $ smallest load on holdb, which also drives cmp and rst; two gate inputs behind it
x18 RST holdb clkb VDD VSS sg13g2_nor2_2
x19 EVAL holdx lategap VDD VSS sg13g2_nand2_1
x20 VCMP holdx late VDD VSS sg13g2_and2_1
.ends phase_gen
