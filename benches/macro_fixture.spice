* kappa_macro under its sequencer
* The deck drives vdd, vpp, vss, enable, write, addr5..addr0, din3..din0 and uncompensated, drives the
* digital clock node clk at 500 MHz with rising edges on even ns, and defines the d_cosim model
* sequencer_model.

* RESET
vreset reset_source 0 pwl(0 0 3.5n 0 3.55n {vdd})
rreset reset_source reset_n 50

* SEQUENCER
xsequencer clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 uncompensated
+ s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1
+ s_wl0 s_eq3 s_eq2 s_eq1 s_eq0 s_iso3 s_iso2 s_iso1 s_iso0 s_oc3 s_oc2 s_oc1 s_oc0 s_fx3 s_fx2
+ s_fx1 s_fx0 s_dwl_bl3 s_dwl_bl2 s_dwl_bl1 s_dwl_bl0 s_dwl_blb3 s_dwl_blb2 s_dwl_blb1 s_dwl_blb0
+ s_bias3 s_bias2 s_bias1 s_bias0 s_sense3 s_sense2 s_sense1 s_sense0 s_sep3 s_sep2 s_sep1 s_sep0
+ s_csel3 s_csel2 s_csel1 s_csel0 s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe ready vdd vss sequencer_io

.include benches/macro_core.spice
.include spice/sequencer_io.spice
