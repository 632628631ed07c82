* The cells of bench offset
* comp_latch
.subckt comp_latch iso oc fg sepb bl blb san sap vdd vss
.ends
