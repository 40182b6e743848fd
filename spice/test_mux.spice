.subckt test_mux EVAL RST TEST TVT VCM T BC BT BV SV SVB ST SHB VDD VSS

* selects
* the band hold select opens at clk fall, before the reference gates break, because both gates
* of a pair go to vcm and may overlap while a gap would leave the line floating
x1 testb TEST VDD VSS sg13g2_inv_1
x2 svn EVAL testb VDD VSS sg13g2_nand2_1
x3 SV svn VDD VSS sg13g2_inv_2
x4 stn EVAL TEST VDD VSS sg13g2_nand2_1
x5 ST stn VDD VSS sg13g2_inv_2
x6 SHB RST TEST VDD VSS sg13g2_nor2b_1

* pmos gate line of the band input gates
* it turns on one long delay cell after the select, so it cannot make before the vcm gates break
x7 svd SV VDD VSS sg13g2_dlygate4sd3_1
x8 svbn SV svd VDD VSS sg13g2_nand2_2
x9 SVB svbn VDD VSS sg13g2_buf_8
x10 tvd ST VDD VSS sg13g2_dlygate4sd3_1
x11 tvb ST tvd VDD VSS sg13g2_nand2_1

* test line gates
XMN TVT BT T VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four test units settle well before the decision
XMP TVT tvb T VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ upper part of the tvt range
XMC1 VCM BC T VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four units, same time constant as a band
* in normal mode the second vcm gate shares the band input line, which is lifted exactly while
* the bands evaluate. this saves a booster, and t floats only in the same break-before-make gaps
* as the bands. in test mode that line stays low.
XMC2 VCM BV T VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds t against the node swing while the bands evaluate
.ends test_mux
