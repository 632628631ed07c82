* sense_strip: four compensating latches and their equalizers
.subckt sense_strip bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 eq iso oc fg sepb vbl vdd vss
xlatch0 iso oc fg sepb bl0 blb0 san0 sap0 vdd vss comp_latch
xlatch1 iso oc fg sepb bl1 blb1 san1 sap1 vdd vss comp_latch
xlatch2 iso oc fg sepb bl2 blb2 san2 sap2 vdd vss comp_latch
xlatch3 iso oc fg sepb bl3 blb3 san3 sap3 vdd vss comp_latch
xeq0 eq bl0 blb0 san0 sap0 vbl vss bitline_eq
xeq1 eq bl1 blb1 san1 sap1 vbl vss bitline_eq
xeq2 eq bl2 blb2 san2 sap2 vbl vss bitline_eq
xeq3 eq bl3 blb3 san3 sap3 vbl vss bitline_eq
.ends sense_strip
