.subckt core P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 DONE VDD VSS

* comparators
XC0 P0 N0 CMP CMPB S0 R0 VDD VSS comparator
XC1 P1 N1 CMP CMPB S1 R1 VDD VSS comparator
XC2 P2 N2 CMP CMPB S2 R2 VDD VSS comparator
XC3 P3 N3 CMP CMPB S3 R3 VDD VSS comparator

* latches
XL0 S0 R0 CMP FLAG0 DECIDED0 VDD VSS sr_latch
XL1 S1 R1 CMP FLAG1 DECIDED1 VDD VSS sr_latch
XL2 S2 R2 CMP FLAG2 DECIDED2 VDD VSS sr_latch
XL3 S3 R3 CMP FLAG3 DECIDED3 VDD VSS sr_latch

* completion detect
XJ01 pending01 DECIDED0 DECIDED1 VDD VSS sg13g2_nand2_1
XJ23 pending23 DECIDED2 DECIDED3 VDD VSS sg13g2_nand2_1
XJ DONE pending01 pending23 VDD VSS sg13g2_nor2_2

* reset
* the equalizers clear each pair's difference, and the switches to vrst only settle the
* common mode
XE0 P0 N0 RSTH VSS equalizer
XE1 P1 N1 RSTH VSS equalizer
XE2 P2 N2 RSTH VSS equalizer
XE3 P3 N3 RSTH VSS equalizer
XSP0 P0 VRST RSTH VSS reset_switch
XSN0 N0 VRST RSTH VSS reset_switch
XSP1 P1 VRST RSTH VSS reset_switch
XSN1 N1 VRST RSTH VSS reset_switch
XSP2 P2 VRST RSTH VSS reset_switch
XSN2 N2 VRST RSTH VSS reset_switch
XSP3 P3 VRST RSTH VSS reset_switch
XSN3 N3 VRST RSTH VSS reset_switch
.ends
