.subckt sr_latch OUTP OUTN CMP FLAG DECIDED VDD VSS

* output inverters
* the only load on the comparator outputs
XIP setb OUTP VDD VSS sg13g2_inv_1
XIN resetb OUTN VDD VSS sg13g2_inv_1

* nand latch
* A set reaches the flag pin on the latch node in one stage. A reset takes two, and the
* second one is a stacked pull-down on the pin's load, so the latch is cleared early in
* every conversion instead: clearb is low from the rise of cmp until the comparator has
* decided, and a set wins over it. The pin keeps the last flag until about 0.27 ns after
* the clk pin at fast, which the flag_hold row holds to 0.2 ns.
XQ FLAG setb qb VDD VSS sg13g2_nand2_2
XQB qb FLAG resetb clearb VDD VSS sg13g2_nand3_1
XC clearb DECIDED CMP VDD VSS sg13g2_nand2b_1

* decision detect
* high only once the outputs differ. While both outputs climb together, or stay balanced in a
* metastable comparator, the inputs are equal and it stays low. Both pins carry the same gate area.
XD DECIDED setb resetb VDD VSS sg13g2_xor2_1
.ends
