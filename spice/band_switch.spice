.subckt band_switch VIN VCM B SV SVN BC BB VDD VSS

* input gate
xin VIN B SV SVN VDD VSS bootstrap_switch sw=5u $ about 320 ohm from 0.2 to 1.0 v at slow_cold

* reference gates
* the second gate holds the band on vcm through the evaluation phase in test mode, because one
* booster cannot keep a line lifted for a whole cycle
XMC1 VCM BC B VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ settles the band to vcm well inside the reset window
XMC2 VCM BB B VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same strength as the first, so kick-back sees the same band in both modes
.ends band_switch
