.subckt reset_switch NODE VRST RSTH VSS
XM1 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ four 8 um fingers give 140 ohm at slow
XM2 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as above
XM3 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as above
XM4 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as above
.ends
