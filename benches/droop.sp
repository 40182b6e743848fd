Float droop of a node pair at VRST + 0.19 V and VRST - 0.19 V

.param vcm=0.6 vrst=0.85
.param drive_p={0.19*25/(16*0.75)} drive_n={0.19*25/(16*0.75)}

.include ../spice/core.spice
.include ../spice/comparator.spice
.include ../spice/sr_latch.spice
.include ../spice/reset_switch.spice
.include ../spice/equalizer.spice
.include ../spice/gate_boost.spice

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvrst vrst_source 0 {vrst}
Rvrst vrst_source vrst 20

* phases
* The comparators stay in reset, so that nothing but leakage moves the nodes. RST is one
* pulse that boosts RSTH, and the nodes float from about 3.8 ns on.
Vcmp cmp_source 0 0
Rcmp cmp_source cmp 500
Vcmpb cmpb_source 0 {vdd}
Rcmpb cmpb_source cmpb 500
Vrst rst_source 0 PWL(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0)
Rrst rst_source rst 500
* the reset line driver as the macro has it
xboostr rst rsth vdd 0 gate_boost kick=18.5u pre=12u pass=9u pull=5u
XWRSTH rsth 0 cparasitic c=10f

xcore p0 n0 p1 n1 p2 n2 p3 n3 vrst cmp cmpb rsth flag0 flag1 flag2 flag3 done vdd 0 core
Cflag0 flag0 0 20f
Cflag1 flag1 0 20f
Cflag2 flag2 0 20f
Cflag3 flag3 0 20f

* band lines
* RSTH is down about 0.7 ns after RST falls at slow, so the pair of flag 0 moves
* 1 ns after RST falls; the other nodes stay at VRST
Vbp0 bp0_source 0 PWL(0 {vcm} 4n {vcm} 4.1n {vcm+drive_p})
Rbp0 bp0_source bp0 500
Vbn0 bn0_source 0 PWL(0 {vcm} 4n {vcm} 4.1n {vcm-drive_n})
Rbn0 bn0_source bn0 500
Rbp1 vcm bp1 500
Rbn1 vcm bn1 500
Rbp2 vcm bp2 500
Rbn2 vcm bn2 500
Rbp3 vcm bp3 500
Rbn3 vcm bn3 500

* node loads, 16 units on the band line and 9 on VCM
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

.ic v(p0)={vrst} v(n0)={vrst} v(p1)={vrst} v(n1)={vrst} v(p2)={vrst} v(n2)={vrst} v(p3)={vrst} v(n3)={vrst}

.control
save v(p0) v(n0) v(rsth)
let vrst_level = @vvrst[dc]
let nominal = 0.19*25/(16*0.75)

* calibration
* The band lines settle for 2 ns before the float is timed, since 500 ohm and 16 units leave
* about 0.5 mV still moving after 1 ns. A first run measures each node's reset level and its
* step, and each drive is scaled on its own to land at VRST + 0.19 V and VRST - 0.19 V. The
* input pair's capacitance differs between the two levels, so one gain would not do.
tran 10p 6.1n
meas tran base_p find v(p0) at=3.95n
meas tran base_n find v(n0) at=3.95n
meas tran cal_p find v(p0) at=6n
meas tran cal_n find v(n0) at=6n
let new_p = nominal*(vrst_level + 0.19 - base_p)/(cal_p - base_p)
let new_n = nominal*(base_n - vrst_level + 0.19)/(base_n - cal_n)
alterparam drive_p = $&new_p
alterparam drive_n = $&new_n
reset

* measured run
tran 10p 8.6n
meas tran p_start find v(p0) at=6n
meas tran n_start find v(n0) at=6n
meas tran p_end find v(p0) at=8.5n
meas tran n_end find v(n0) at=8.5n
meas tran rsth_low max v(rsth) from=6n to=8.5n
let droop_diff_mv = ((p_end - n_end) - (p_start - n_start))*1e3
let p_level_mv = (p_start - vrst_level)*1e3
let n_level_mv = (n_start - vrst_level)*1e3
echo "droop_diff_mv = $&droop_diff_mv"
echo "p_level_mv = $&p_level_mv"
echo "n_level_mv = $&n_level_mv"
echo "rsth_max_v = $&rsth_low"
.endc
.end
