.subckt sr_latch OUTP OUTN FLAG DECIDED VDD VSS

* output inverters
* the only load on the comparator outputs
XIP setb OUTP VDD VSS sg13g2_inv_1
XIN resetb OUTN VDD VSS sg13g2_inv_1

* nand latch
* the flag pin hangs on the latch node itself, so that a set reaches it in one stage. Both
* gates are the same cell, so the two inverters see the same pin.
XQ FLAG setb qb VDD VSS sg13g2_nand2_2
XQB qb resetb FLAG VDD VSS sg13g2_nand2_2

* decision detect
* high only once the outputs differ. While both outputs climb together, or stay balanced in a
* metastable comparator, the inputs are equal and it stays low. Both pins carry the same gate area.
XD DECIDED setb resetb VDD VSS sg13g2_xor2_1
.ends
