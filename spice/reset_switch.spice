.subckt reset_switch NODE VRST RSTH VSS
XM1 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two 8 um fingers on the 1.73 v line give about 110 ohm at slow_cold
XM2 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as above
.ends
