.subckt reset_switch NODE VRST RSTH VSS
XM1 NODE RSTH VRST VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ common mode only, 0.3 to 0.35 ns on 700 fF at slow, where wider gains little against the band lines and the shared vrst source
.ends
