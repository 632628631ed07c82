* The cells of bench power
* sense_strip, extracted by Magic
.subckt sense_strip bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 eq iso oc fg sepb vbl vdd vss
.ends sense_strip

* comp_latch
.subckt comp_latch iso oc fg sepb bl blb san sap vdd vss
.ends
