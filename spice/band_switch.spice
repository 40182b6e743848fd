.subckt band_switch VIN VCM B BV SVB BC BB VDD VSS

* input gate
XMN VIN BV B VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ under 500 ohm with the pmos at slow_cold, lower half of the range
XMP VIN SVB B VDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ carries 0.7 to 1.0 v where the boosted nmos runs out of overdrive

* reference gates
* the second gate holds the band on vcm through the evaluation phase in test mode, because one
* booster cannot keep a line lifted for a whole cycle
XMC1 VCM BC B VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ settles the band to vcm well inside the reset window
XMC2 VCM BB B VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same strength as the first, so kick-back sees the same band in both modes
.ends band_switch
