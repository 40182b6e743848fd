.subckt comparator INP INN CMP CMPB OUTP OUTN VDD VSS

* first stage
XT1 TAIL CMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow tail slows the integration for more first-stage gain
XA1 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ eight 1.5 um2 units a side give 12 um2, drawn common-centroid over two rows
XA2 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA3 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA4 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA5 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA6 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA7 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA8 FP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA9 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA10 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA11 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA12 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA13 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA14 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA15 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XA16 FN INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xa1
XP1 FP CMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ recharges fp well within the reset
XP2 FN CMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xp1

* second stage
XT2 TOP CMPB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ keeps top near vdd while the latch regenerates
XL1 OUTP OUTN TOP VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ pmos pair carries most of the regeneration at mid-rail
XL2 OUTN OUTP TOP VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as xl1
XL3 OUTP OUTN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wider nmos loaded the outputs and slowed slow_cold
XL4 OUTN OUTP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xl3
XR1 OUTP FP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds outp low in reset against the pmos pair
XR2 OUTN FN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xr1

* kick-back neutralization
* The input pair takes its channel charge from the nodes over the first few hundred ps of the
* decision. A delayed copy of CMP returns the same charge through a MIM capacitor on each input,
* so the band lines behind the weight units are not disturbed. The slow inverter sets the timing
* and the capacitor the amount; both were tuned on the kick-back bench.
XNP CMPD CMPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ rise time matched to the channel formation
XNN CMPD CMPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ fall matched to the charge release at reset
XCN1 INP CMPD cap_cmim w=4u l=4u $ 25 fF returns the pair's charge at typical
XCN2 INN CMPD cap_cmim w=4u l=4u $ as xcn1
.ends
