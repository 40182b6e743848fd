.subckt sr_latch S R FLAG VDD VSS
XQ Q R QB VDD VSS sg13g2_nor2_2 $ same cell on both sides keeps the comparator loads equal
XQB QB S Q VDD VSS sg13g2_nor2_2 $ double drive for the series pull-up in the falling-flag path
XOUT FLAG QB VDD VSS sg13g2_inv_2 $ drives 20 fF of pin and wire
.ends
