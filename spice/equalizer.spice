.subckt equalizer P N RSTH VSS
XM1 P RSTH N VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ with the vrst switches, 0.38 V between the pair falls to about 6 mV in the 0.9 ns that rsth conducts at slow; wider gains little
.ends
