.subckt core P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 VDD VSS

* comparators
XC0 P0 N0 CMP CMPB S0 R0 VDD VSS comparator
XC1 P1 N1 CMP CMPB S1 R1 VDD VSS comparator
XC2 P2 N2 CMP CMPB S2 R2 VDD VSS comparator
XC3 P3 N3 CMP CMPB S3 R3 VDD VSS comparator

* latches
XL0 S0 R0 FLAG0 VDD VSS sr_latch
XL1 S1 R1 FLAG1 VDD VSS sr_latch
XL2 S2 R2 FLAG2 VDD VSS sr_latch
XL3 S3 R3 FLAG3 VDD VSS sr_latch

* reset switches
XSP0 P0 VRST RSTH VSS reset_switch
XSN0 N0 VRST RSTH VSS reset_switch
XSP1 P1 VRST RSTH VSS reset_switch
XSN1 N1 VRST RSTH VSS reset_switch
XSP2 P2 VRST RSTH VSS reset_switch
XSN2 N2 VRST RSTH VSS reset_switch
XSP3 P3 VRST RSTH VSS reset_switch
XSN3 N3 VRST RSTH VSS reset_switch

* estimated wire loads
* clock lines run over four slices of about 25 um, 0.2 fF/um on metal 2 with neighbours
XWCMP CMP VSS cparasitic c=20f
XWCMPB CMPB VSS cparasitic c=20f
* rsth also reaches the eight switches at the node edge
XWRSTH RSTH VSS cparasitic c=25f
* vrst is strapped along the switch row
XWVRST VRST VSS cparasitic c=15f
* node stubs from the matrix edge to the input pair, 20 um each
XWP0 P0 VSS cparasitic c=4f
XWN0 N0 VSS cparasitic c=4f
XWP1 P1 VSS cparasitic c=4f
XWN1 N1 VSS cparasitic c=4f
XWP2 P2 VSS cparasitic c=4f
XWN2 N2 VSS cparasitic c=4f
XWP3 P3 VSS cparasitic c=4f
XWN3 N3 VSS cparasitic c=4f
* comparator to latch, a few um inside the slice
XWS0 S0 VSS cparasitic c=1f
XWR0 R0 VSS cparasitic c=1f
XWS1 S1 VSS cparasitic c=1f
XWR1 R1 VSS cparasitic c=1f
XWS2 S2 VSS cparasitic c=1f
XWR2 R2 VSS cparasitic c=1f
XWS3 S3 VSS cparasitic c=1f
XWR3 R3 VSS cparasitic c=1f
.ends
