.subckt nensign VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VCM VRST TVT TEST CLK FLAG0 FLAG1 FLAG2 FLAG3 VDD VSS

* phases and selects
xphase CLK DONE CMP CMPB RST EVAL VCMP VDD VSS phase_gen
xmux EVAL RST TEST TVT VCM T BC BT SV SVN ST SHB VDD VSS test_mux

* boosted gate lines
* gate_boost: PHI LINE VDD VSS, the kick capacitor scaled to each line's load
xboostc VCMP BC VDD VSS gate_boost kick=8.5u
xboostb SHB BB VDD VSS gate_boost kick=8u
xboostt ST BT VDD VSS gate_boost kick=3.5u
* rsth gets a larger kick than the band lines, about 0.6 vdd, because its switches only see node
* levels above 0.66 v, so v_gs stays under 1.45 v at fast. the higher gate lets the reset
* switches be half as wide.
xboostr RST RSTH VDD VSS gate_boost kick=18.5u pre=12u pass=9u pull=5u $ sized for the 80 um of switch and equalizer gates on rsth

* band switches
* band_switch: VIN VCM B SV SVN BC BB VDD VSS
xband0 VIN0 VCM B0 SV SVN BC BB VDD VSS band_switch
xband1 VIN1 VCM B1 SV SVN BC BB VDD VSS band_switch
xband2 VIN2 VCM B2 SV SVN BC BB VDD VSS band_switch
xband3 VIN3 VCM B3 SV SVN BC BB VDD VSS band_switch
xband4 VIN4 VCM B4 SV SVN BC BB VDD VSS band_switch
xband5 VIN5 VCM B5 SV SVN BC BB VDD VSS band_switch
xband6 VIN6 VCM B6 SV SVN BC BB VDD VSS band_switch
xband7 VIN7 VCM B7 SV SVN BC BB VDD VSS band_switch

* matrix and core
xmatrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS matrix
xcore P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 DONE VDD VSS core

* wire loads
XCWB0 B0 VSS cparasitic c=5f $ switch to matrix edge, the matrix carries the line across itself
XCWB1 B1 VSS cparasitic c=5f $ as band 0
XCWB2 B2 VSS cparasitic c=5f $ as band 0
XCWB3 B3 VSS cparasitic c=5f $ as band 0
XCWB4 B4 VSS cparasitic c=5f $ as band 0
XCWB5 B5 VSS cparasitic c=5f $ as band 0
XCWB6 B6 VSS cparasitic c=5f $ as band 0
XCWB7 B7 VSS cparasitic c=5f $ as band 0
XCWT T VSS cparasitic c=5f $ mux to matrix edge
XCWSV SV VSS cparasitic c=25f $ runs along all eight band switches and on to the test mux
XCWSVN SVN VSS cparasitic c=25f $ as sv
XCWBC BC VSS cparasitic c=22f $ eight band switches and the test mux
XCWBB BB VSS cparasitic c=20f $ runs along all eight band switches
XCWBT BT VSS cparasitic c=5f $ test mux only
XCWF0 FLAG0 VSS cparasitic c=5f $ latch to macro edge
XCWF1 FLAG1 VSS cparasitic c=5f $ as flag 0
XCWF2 FLAG2 VSS cparasitic c=5f $ as flag 0
XCWF3 FLAG3 VSS cparasitic c=5f $ as flag 0
.ends nensign
