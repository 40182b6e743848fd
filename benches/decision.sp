Decision time of the core with 2 mV between paired nodes

.param tper=5n dcm=0 vcm=0.6 vrst=0.85
.param gain={25/(16*0.75)} offset=0 skew=0

.include ../spice/core.spice
.include ../spice/comparator.spice
.include ../spice/sr_latch.spice
.include ../spice/reset_switch.spice
.include ../spice/equalizer.spice
.include ../spice/phase_gen.spice
.include ../spice/gate_boost.spice

* supplies and references
Vdd vdd 0 {vdd}
Vddcore vddcore 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvrst vrst_source 0 {vrst}
Rvrst vrst_source vrst 20

* clock, phases and the boosted reset line
* CLK starts high, so RST holds the nodes at VRST at the operating point, which fails while
* they float. The first rise is still at one period.
Vclk clk_source 0 PULSE({vdd} 0 {tper/2-50p} 100p 100p {tper/2-100p} {tper})
Rclk clk_source clk 500
xphase clk done cmp cmpb rst eval vcmp vdd 0 phase_gen
* the reset line driver as the macro has it
xboostr rst rsth vdd 0 gate_boost kick=18.5u pre=12u pass=9u pull=5u
XWRSTH rsth 0 cparasitic c=10f
XWCMP cmp 0 cparasitic c=20f
XWCMPB cmpb 0 cparasitic c=20f

xcore p0 n0 p1 n1 p2 n2 p3 n3 vrst cmp cmpb rsth flag0 flag1 flag2 flag3 done vddcore 0 core
Cflag0 flag0 0 20f
Cflag1 flag1 0 20f
Cflag2 flag2 0 20f
Cflag3 flag3 0 20f

* band lines
* Conversion k is decided at CLK rise k. Its band levels are applied from T/2 + 1 ns after the
* previous rise until 1.2 ns after its own, with 100 ps edges, and the lines sit on VCM in between.
* RSTH is down about 0.7 ns after RST at slow, and a band step while the switches still conduct is
* partly lost, which would spoil the 2 mV. The sign alternates every conversion, so every flag
* must toggle at every decision, and flags 1 and 3 run opposite to flags 0 and 2. wodd and weven
* are the windows of the odd and even conversions. The drive's gain, offset and skew are DC
* sources that the calibration alters between conversions, while every window is closed.
Vwodd wodd 0 PULSE(0 1 {tper/2+1n} 100p 100p {tper/2+0.1n} {2*tper})
Vweven weven 0 PULSE(0 1 {tper+tper/2+1n} 100p 100p {tper/2+0.1n} {2*tper})
Vgain gain_node 0 {gain}
Voffset offset_node 0 {offset}
Vskew skew_node 0 {skew}
Bbp0 bp0_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} + v(skew_node)/2) + v(offset_node)) + (v(wodd) - v(weven))*v(gain_node)*1m
Rbp0 bp0_source bp0 500
Bbn0 bn0_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} - v(skew_node)/2) + v(offset_node)) - (v(wodd) - v(weven))*v(gain_node)*1m
Rbn0 bn0_source bn0 500
Bbp1 bp1_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} + v(skew_node)/2) + v(offset_node)) - (v(wodd) - v(weven))*v(gain_node)*1m
Rbp1 bp1_source bp1 500
Bbn1 bn1_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} - v(skew_node)/2) + v(offset_node)) + (v(wodd) - v(weven))*v(gain_node)*1m
Rbn1 bn1_source bn1 500
Bbp2 bp2_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} + v(skew_node)/2) + v(offset_node)) + (v(wodd) - v(weven))*v(gain_node)*1m
Rbp2 bp2_source bp2 500
Bbn2 bn2_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} - v(skew_node)/2) + v(offset_node)) - (v(wodd) - v(weven))*v(gain_node)*1m
Rbn2 bn2_source bn2 500
Bbp3 bp3_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} + v(skew_node)/2) + v(offset_node)) - (v(wodd) - v(weven))*v(gain_node)*1m
Rbp3 bp3_source bp3 500
Bbn3 bn3_source 0 V = {vcm} + (v(wodd) + v(weven))*(v(gain_node)*({dcm} - v(skew_node)/2) + v(offset_node)) + (v(wodd) - v(weven))*v(gain_node)*1m
Rbn3 bn3_source bn3 500

* node loads
* 16 units on the node's own band line and 9 on VCM, as a node with a heavy weight and its
* test unit and dummies; wire loads as the matrix estimates them
XUp0_0 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_1 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_2 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_3 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_4 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_5 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_6 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_7 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_8 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_9 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_10 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_11 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_12 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_13 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_14 p0 bp0 cap_cmim w=3.5u l=3.5u
XUp0_15 p0 bp0 cap_cmim w=3.5u l=3.5u
XDp0_0 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_1 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_2 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_3 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_4 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_5 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_6 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_7 p0 vcm cap_cmim w=3.5u l=3.5u
XDp0_8 p0 vcm cap_cmim w=3.5u l=3.5u
XWp0 p0 0 cparasitic c=15f
XWBp0 bp0 0 cparasitic c=25f
XUn0_0 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_1 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_2 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_3 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_4 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_5 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_6 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_7 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_8 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_9 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_10 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_11 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_12 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_13 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_14 n0 bn0 cap_cmim w=3.5u l=3.5u
XUn0_15 n0 bn0 cap_cmim w=3.5u l=3.5u
XDn0_0 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_1 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_2 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_3 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_4 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_5 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_6 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_7 n0 vcm cap_cmim w=3.5u l=3.5u
XDn0_8 n0 vcm cap_cmim w=3.5u l=3.5u
XWn0 n0 0 cparasitic c=15f
XWBn0 bn0 0 cparasitic c=25f
XUp1_0 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_1 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_2 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_3 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_4 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_5 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_6 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_7 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_8 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_9 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_10 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_11 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_12 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_13 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_14 p1 bp1 cap_cmim w=3.5u l=3.5u
XUp1_15 p1 bp1 cap_cmim w=3.5u l=3.5u
XDp1_0 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_1 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_2 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_3 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_4 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_5 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_6 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_7 p1 vcm cap_cmim w=3.5u l=3.5u
XDp1_8 p1 vcm cap_cmim w=3.5u l=3.5u
XWp1 p1 0 cparasitic c=15f
XWBp1 bp1 0 cparasitic c=25f
XUn1_0 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_1 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_2 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_3 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_4 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_5 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_6 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_7 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_8 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_9 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_10 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_11 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_12 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_13 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_14 n1 bn1 cap_cmim w=3.5u l=3.5u
XUn1_15 n1 bn1 cap_cmim w=3.5u l=3.5u
XDn1_0 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_1 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_2 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_3 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_4 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_5 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_6 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_7 n1 vcm cap_cmim w=3.5u l=3.5u
XDn1_8 n1 vcm cap_cmim w=3.5u l=3.5u
XWn1 n1 0 cparasitic c=15f
XWBn1 bn1 0 cparasitic c=25f
XUp2_0 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_1 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_2 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_3 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_4 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_5 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_6 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_7 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_8 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_9 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_10 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_11 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_12 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_13 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_14 p2 bp2 cap_cmim w=3.5u l=3.5u
XUp2_15 p2 bp2 cap_cmim w=3.5u l=3.5u
XDp2_0 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_1 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_2 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_3 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_4 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_5 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_6 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_7 p2 vcm cap_cmim w=3.5u l=3.5u
XDp2_8 p2 vcm cap_cmim w=3.5u l=3.5u
XWp2 p2 0 cparasitic c=15f
XWBp2 bp2 0 cparasitic c=25f
XUn2_0 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_1 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_2 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_3 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_4 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_5 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_6 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_7 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_8 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_9 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_10 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_11 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_12 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_13 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_14 n2 bn2 cap_cmim w=3.5u l=3.5u
XUn2_15 n2 bn2 cap_cmim w=3.5u l=3.5u
XDn2_0 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_1 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_2 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_3 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_4 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_5 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_6 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_7 n2 vcm cap_cmim w=3.5u l=3.5u
XDn2_8 n2 vcm cap_cmim w=3.5u l=3.5u
XWn2 n2 0 cparasitic c=15f
XWBn2 bn2 0 cparasitic c=25f
XUp3_0 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_1 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_2 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_3 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_4 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_5 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_6 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_7 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_8 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_9 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_10 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_11 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_12 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_13 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_14 p3 bp3 cap_cmim w=3.5u l=3.5u
XUp3_15 p3 bp3 cap_cmim w=3.5u l=3.5u
XDp3_0 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_1 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_2 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_3 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_4 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_5 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_6 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_7 p3 vcm cap_cmim w=3.5u l=3.5u
XDp3_8 p3 vcm cap_cmim w=3.5u l=3.5u
XWp3 p3 0 cparasitic c=15f
XWBp3 bp3 0 cparasitic c=25f
XUn3_0 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_1 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_2 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_3 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_4 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_5 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_6 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_7 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_8 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_9 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_10 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_11 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_12 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_13 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_14 n3 bn3 cap_cmim w=3.5u l=3.5u
XUn3_15 n3 bn3 cap_cmim w=3.5u l=3.5u
XDn3_0 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_1 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_2 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_3 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_4 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_5 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_6 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_7 n3 vcm cap_cmim w=3.5u l=3.5u
XDn3_8 n3 vcm cap_cmim w=3.5u l=3.5u
XWn3 n3 0 cparasitic c=15f
XWBn3 bn3 0 cparasitic c=25f

* at ss and -40 C the reset switches are off with their gates at VDD, so the operating point
* gets the node levels from .ic, and 1 Tohm on every node lets it converge with the boosters'
* pumped nodes; that shunt moves a floating node by less than 5 uV in a period
.option rshunt=1e12
.ic v(p0)={vrst} v(n0)={vrst} v(p1)={vrst} v(n1)={vrst} v(p2)={vrst} v(n2)={vrst} v(p3)={vrst} v(n3)={vrst}

* wrong-flag indicators
* Each is 1 while its flag is not at the level expected from the current decision, which
* takes over 0.3 ns before CMP rises. Integrated over a conversion it gives the time from the
* start of the window to the flag's crossing, and a flag that never gets there reads a whole
* window.
Vexpect0 expect0 0 PULSE(-1 1 {tper-0.3n} 10p 10p {tper-10p} {2*tper})
Bwrong0 wrong0 0 V = 0.5 + 0.5*tanh(60*v(expect0)*({vdd}/2 - v(flag0)))
Vexpect1 expect1 0 PULSE(1 -1 {tper-0.3n} 10p 10p {tper-10p} {2*tper})
Bwrong1 wrong1 0 V = 0.5 + 0.5*tanh(60*v(expect1)*({vdd}/2 - v(flag1)))
Vexpect2 expect2 0 PULSE(-1 1 {tper-0.3n} 10p 10p {tper-10p} {2*tper})
Bwrong2 wrong2 0 V = 0.5 + 0.5*tanh(60*v(expect2)*({vdd}/2 - v(flag2)))
Vexpect3 expect3 0 PULSE(1 -1 {tper-0.3n} 10p 10p {tper-10p} {2*tper})
Bwrong3 wrong3 0 V = 0.5 + 0.5*tanh(60*v(expect3)*({vdd}/2 - v(flag3)))

* done indicator, 1 until done is asserted; integrated up to the fall of CMP it gives the time
* to done, or the whole hold when the time-out ended it
Bnotdone notdone 0 V = 0.5 - 0.5*tanh(60*(v(done) - {vdd}/2))

Vperiod period_node 0 {tper}

.control
save v(clk) v(cmp) v(notdone) v(xphase.expire) v(flag0) v(flag1) v(flag2) v(flag3) v(wrong0) v(wrong1) v(wrong2) v(wrong3)
save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) i(vddcore)
let period = @vperiod[dc]
let supply = @vdd[dc]
let vrst_level = @vvrst[dc]
let common = @vdcm_probe[dc]

* calibration, inside the measured transient
* The transient stops 1.5 ns after the clock edge of each calibration conversion, while every window
* is closed, and reads the node pair of flag 0 0.1 ns before the edges of two conversions of
* opposite sign. They give the attenuation, the difference that the reset leaves on flag 0 and the
* level, and the drive is scaled, skewed and shifted so that the nodes sit at VRST + dcm with
* exactly 2 mV between them from the next conversion on. The difference left by the reset depends
* on the decisions before it, so the correction is made twice, the second time with the flags
* already toggling as in the measured conversions. One conversion alone took that difference for
* gain, and at slow_cold it flipped the sign of the drive.
* conversion 1 is the first with a band window, its reset started at the operating point; the
* second pass reads conversions 3 and 4 with the flags toggling since conversion 1; conversions 5
* to 8 are measured, the first four after the final correction
let first_read = 1
let second_read = 3
let first_measured = 5
let gain_now = @vgain[dc]
let offset_now = @voffset[dc]
let skew_now = @vskew[dc]
let target = vrst_level + common
let tstop = (first_measured + 4)*period - 0.3n
* each of the 21 saved vectors above holds one debug number, so the first stop is number 22
let stopid = 22
let stopat = (first_read + 1)*period + 1.5n
stop when time > $&stopat
tran 10p $&tstop
* A stop that fired after the next band window had opened (T/2 + 1 ns after the edge), or a run
* that ended before tstop, would time a drive other than the calibrated one, so such a run prints
* no figure.
let calibration_ok = 1
let pass = 0
while pass < 2
  let now = length(time) - 1
  let window_opens = stopat - 1.5n + period/2 + 1n
  if time[now] >= window_opens
    let calibration_ok = 0
  end
  let read = first_read
  if pass > 0
    let read = second_read
  end
  let read_next = read + 1
  meas tran cal_edge when v(cmp)=$&supply/2 rise=$&read
  let probe = cal_edge - 0.1n
  meas tran cal_p find v(p0) at=$&probe
  meas tran cal_n find v(n0) at=$&probe
  meas tran cal_edge2 when v(cmp)=$&supply/2 rise=$&read_next
  let probe2 = cal_edge2 - 0.1n
  meas tran cal_p2 find v(p0) at=$&probe2
  meas tran cal_n2 find v(n0) at=$&probe2
* an odd conversion drives the P node of flag 0 up
  let odd = read - 2*floor(read/2)
  let swing = (2*odd - 1)*((cal_p - cal_n) - (cal_p2 - cal_n2))/2
  let left = ((cal_p - cal_n) + (cal_p2 - cal_n2))/2
  let level = (cal_p + cal_n + cal_p2 + cal_n2)/4
  let ratio = swing/(2m*gain_now)
  let band_common = gain_now*common + offset_now + (target - level)/ratio
  let skew_now = swing/2m*skew_now - left
  let gain_now = gain_now*2m/swing
  let offset_now = band_common - gain_now*common
  alter @vgain[dc] = $&gain_now
  alter @voffset[dc] = $&offset_now
  alter @vskew[dc] = $&skew_now
  let pass = pass + 1
  delete $&stopid
  if pass < 2
    let stopid = stopid + 1
    let stopat = (second_read + 1)*period + 1.5n
    stop when time > $&stopat
  end
  resume
end
let now = length(time) - 1
if time[now] < tstop - 1p
  let calibration_ok = 0
end

* measured run
* delay_ns runs from CMP and clk_to_flag_ns from the CLK pin. hold_margin_ns is the time from
* the last flag of a conversion crossing VDD/2 to the fall of CMP, and timeout_margin_ns is how
* far the time-out expires behind done. flag_hold_ns is the earliest that any flag moves after the
* CLK pin, since the latch is cleared early in each conversion.
let worst = 0
let worst_pin = 0
let smallest = 1
let largest = -1
let hold_margin = period
let timeout_margin = period
let flag_hold = period
let k = first_measured
while k <= first_measured + 3
  meas tran edge when v(cmp)=$&supply/2 rise=$&k
  meas tran pin_edge when v(clk)=$&supply/2 rise=$&k
  meas tran hold_end when v(cmp)=$&supply/2 fall=1 td=$&edge
  meas tran waited integ v(notdone) from=$&edge to=$&hold_end
  meas tran expire_at when v(xphase.expire)=$&supply/2 rise=1 td=$&edge
  let done_at = edge + waited
  if expire_at - done_at < timeout_margin
    let timeout_margin = expire_at - done_at
  end
  let latest = 0
  let before = edge - 0.1n
  let start = edge - 0.02n
  let window_end = (k + 1)*period - 0.35n
  let sign = 2*(k - 2*floor(k/2)) - 1
  foreach f 0 1 2 3
    meas tran late integ v(wrong$f) from=$&edge to=$&window_end
    meas tran pending find v(wrong$f) at=$&start
    meas tran vp find v(p$f) at=$&before
    meas tran vn find v(n$f) at=$&before
    let delay = late
    if pending < 0.5
      let delay = period/2
    end
    if delay > period/2
      let delay = period/2
    end
    if delay > worst
      let worst = delay
    end
    if delay > latest
      let latest = delay
    end
    meas tran moved when v(flag$f)=$&supply/2 cross=1 td=$&pin_edge
    if moved - pin_edge < flag_hold
      let flag_hold = moved - pin_edge
    end
    meas tran late_pin integ v(wrong$f) from=$&pin_edge to=$&window_end
    let delay_pin = late_pin
    if pending < 0.5
      let delay_pin = period/2
    end
    if delay_pin > worst_pin
      let worst_pin = delay_pin
    end
    let margin = sign*(1 - 2*($f - 2*floor($f/2)))*(vp - vn)
    if margin < smallest
      let smallest = margin
    end
    if margin > largest
      let largest = margin
    end
  end
  if hold_end - edge - latest < hold_margin
    let hold_margin = hold_end - edge - latest
  end
  let k = k + 1
end

* a drive that missed 2 mV would time another input, so such a run reads a whole window
if smallest < 1.9m
  let worst = period/2
  let worst_pin = period/2
end
if largest > 2.1m
  let worst = period/2
  let worst_pin = period/2
end

let charge = -integ(i(vddcore))
let last_measured = first_measured + 3
meas tran first when v(cmp)=$&supply/2 rise=$&first_measured
meas tran last when v(cmp)=$&supply/2 rise=$&last_measured
meas tran q_first find charge at=$&first
meas tran q_last find charge at=$&last
let energy = supply*(q_last - q_first)/3*1e12
let delay_ns = worst*1e9
let vdiff_mv = smallest*1e3
let clk_to_flag_ns = worst_pin*1e9
let hold_margin_ns = hold_margin*1e9
let timeout_margin_ns = timeout_margin*1e9
let flag_hold_ns = flag_hold*1e9
if calibration_ok
  echo "delay_ns = $&delay_ns"
  echo "clk_to_flag_ns = $&clk_to_flag_ns"
  echo "hold_margin_ns = $&hold_margin_ns"
  echo "timeout_margin_ns = $&timeout_margin_ns"
  echo "flag_hold_ns = $&flag_hold_ns"
  echo "vdiff_mv = $&vdiff_mv"
  echo "core_energy_pj = $&energy"
else
  echo "decision: a calibration stop missed its place before the next band window, or the run ended before tstop"
end
.endc

Vdcm_probe dcm_probe 0 {dcm}
.end
