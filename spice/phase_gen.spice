.subckt phase_gen CLK CMP CMPB RST EVAL VCMP VDD VSS

* clock input
x1 clkb CLK VDD VSS sg13g2_inv_1
x2 clk clkb VDD VSS sg13g2_inv_2

* hold delay
* two delay cells keep t_hold at least 0.6 ns at fast. the spread of the delay cells then gives
* about 1.4 ns at slow, so 1.1 ns at slow cannot be met as well
x3 hold1 clk VDD VSS sg13g2_dlygate4sd3_1
x4 hold hold1 VDD VSS sg13g2_dlygate4sd3_1

* break-before-make gaps
x6 late clk VDD VSS sg13g2_dlygate4sd2_1
x7 lategap late VDD VSS sg13g2_dlygate4sd1_1
x8 holdgap hold VDD VSS sg13g2_dlygate4sd1_1

* comparator clock
x9 holdb hold VDD VSS sg13g2_inv_1
x10 cmpn clk holdb VDD VSS sg13g2_nand2_2
x11 CMP cmpn VDD VSS sg13g2_inv_4
x12 CMPB cmpn VDD VSS sg13g2_buf_4

* reset, evaluation and reference phases
x13 RST clk hold VDD VSS sg13g2_and2_1
x14 EVAL hold lategap VDD VSS sg13g2_nand2_1
x15 VCMP holdgap late VDD VSS sg13g2_and2_1
.ends phase_gen
