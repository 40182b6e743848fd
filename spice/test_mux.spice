.subckt test_mux EVAL RST TEST TVT VCM T BC BT SV SVN ST SHB VDD VSS

* selects
* the band hold select opens at clk fall, before the reference gates break, because both gates
* of a pair go to vcm and may overlap while a gap would leave the line floating
x1 testb TEST VDD VSS sg13g2_inv_1
x4 stn EVAL TEST VDD VSS sg13g2_nand2_1
x5 ST stn VDD VSS sg13g2_inv_2
x6 SHB RST TEST VDD VSS sg13g2_nor2b_1

* band input select
* the bootstrapped gates close within about 0.1 ns, while the vcm gates' boosted line takes
* about 0.3 ns to fall, so the select rises one delay cell after eval and falls with it. sv
* follows svn, so the bootstrap's pull-down lets go before its turn-on starts.
x7 evald EVAL VDD VSS sg13g2_dlygate4sd1_1
x2 select EVAL evald testb VDD VSS sg13g2_nand3_1
x8 SVN select VDD VSS sg13g2_buf_2
x3 SV SVN VDD VSS sg13g2_inv_2
x10 tvd ST VDD VSS sg13g2_dlygate4sd3_1
x11 tvb ST tvd VDD VSS sg13g2_nand2_1

* test line gates
XMN TVT BT T VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four test units settle well before the decision
XMP TVT tvb T VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ upper part of the tvt range
XMC1 VCM BC T VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ holds t within a few mv while the reset line falls and the nodes freeze
* in normal mode the second vcm gate is bootstrapped on the band select, so t is held exactly
* while the bands evaluate and floats only in the same break-before-make gaps. in test mode
* the select stays low.
xhold VCM T SV SVN VDD VSS bootstrap_switch sw=2u $ holds t against the node swing while the bands evaluate
.ends test_mux
