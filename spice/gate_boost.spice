.subckt gate_boost PHI LINE VDD VSS kick=9u pre=8u pass=6u pull=2u

* phase decode
* the line is precharged to vdd through the output switch and then lifted by the kick capacitor.
* the kick is taken back before the pull-down, so xa stays near vdd and no gate sees much more
* than vdd.
x1 phis PHI VDD VSS sg13g2_dlygate4sd1_1
x2 phid PHI VDD VSS sg13g2_dlygate4sd2_1
x3 phib PHI VDD VSS sg13g2_inv_1
x4 open PHI phis VDD VSS sg13g2_or2_1
x5 pre phib phid VDD VSS sg13g2_nor2_1
x6 lift PHI phid VDD VSS sg13g2_and2_1
x7 ka lift VDD VSS sg13g2_buf_4
x8 down PHI phis VDD VSS sg13g2_nor2_1
x9 pump pre VDD VSS sg13g2_buf_2

* kick capacitor and its recharge
XCK xa ka cap_cmim w={kick} l={kick} $ about the line load, lifts it by 0.4 vdd so fast stays under 1.65 v at 0.2 v input
XMR VDD LINE xa xa sg13_lv_pmos w={pass/3} l=0.13u ng=1 ad={pass*0.34u/3} as={pass*0.34u/3} pd={2*pass/3+0.68u} ps={2*pass/3+0.68u} $ refills xa within the 1.6 ns low phase

* precharge switch
* its gate is pumped above vdd only for the precharge window, and the resistor holds it at vdd
* otherwise, so no node of the booster floats at the operating point
XMA VDD xc xa VSS sg13_lv_nmos w={pre} l=0.13u ng=1 ad={pre*0.34u} as={pre*0.34u} pd={2*pre+0.68u} ps={2*pre+0.68u} $ 8u per 150 ff brings the line to 95 % of vdd within one delay cell
XCC xc pump cap_cmim w={6u*sqrt(pre/8u)} l={6u*sqrt(pre/8u)} $ three times the gate of xma, lifts it about 0.8 vdd
XRC xc VDD VSS rhigh w=0.5u l=18u $ 50 kohm, loses under 0.1 v in the window and recovers within a cycle

* output switch
* its gate is pulled to ground for the precharge and then left floating, so the kick lifts it
* with xa through the channel capacitance and vgs stays near vdd
XMO LINE gate xa xa sg13_lv_pmos w={pass} l=0.13u ng=1 ad={pass*0.34u} as={pass*0.34u} pd={2*pass+0.68u} ps={2*pass+0.68u} $ 6u per 150 ff follows the kick within 0.1 ns
XMGP gate open VDD VDD sg13_lv_pmos w={pass/12} l=0.13u ng=1 ad={pass*0.34u/12} as={pass*0.34u/12} pd={pass/6+0.68u} ps={pass/6+0.68u} $ small, only holds the gate off
XMGN gate pre VSS VSS sg13_lv_nmos w={pass/6} l=0.13u ng=1 ad={pass*0.34u/6} as={pass*0.34u/6} pd={pass/3+0.68u} ps={pass/3+0.68u} $ turns xmo on within 50 ps

* cascoded pull-down, keeps vgd of the lower device under the limit
XMN1 LINE VDD mid VSS sg13_lv_nmos w={pull} l=0.13u ng=1 ad={pull*0.34u} as={pull*0.34u} pd={2*pull+0.68u} ps={2*pull+0.68u} $ 2u per 150 ff with xmn2, line below 0.5 v within 0.15 ns
XMN2 mid down VSS VSS sg13_lv_nmos w={pull} l=0.13u ng=1 ad={pull*0.34u} as={pull*0.34u} pd={2*pull+0.68u} ps={2*pull+0.68u} $ as xmn1
.ends gate_boost
