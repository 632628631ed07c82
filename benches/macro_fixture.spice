* kappa_macro under its sequencer
* The deck drives vdd, vpp, vss, enable, write, addr5..addr0, din3..din0 and uncompensated, drives the
* digital clock node clk at 500 MHz with rising edges on even ns, and defines the d_cosim model
* sequencer_model.

* RESET
vreset reset_source 0 pwl(0 0 3.5n 0 3.55n {vdd})
rreset reset_source reset_n 50

* SEQUENCER
xsequencer clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 uncompensated
+ s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1 s_wl0
+ s_dwl_bl s_dwl_blb s_eq s_iso s_oc s_bias s_sense s_sep s_csel3 s_csel2 s_csel1 s_csel0
+ s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe ready vdd vss sequencer_io

* MACRO
* kappa_core is kappa_macro with each block on its own supply pins. The 0 V sources tie them to
* vdd and vpp and meter each block's current for the power bench.
xmacro s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1 s_wl0
+ s_dwl_bl s_dwl_blb s_eq s_iso s_oc s_bias s_sense s_sep
+ s_csel3 s_csel2 s_csel1 s_csel0 s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe
+ data_out3 data_out2 data_out1 data_out0
+ vdd_wl vdd_dwl_bl vdd_dwl_blb vdd_eq vdd_iso vdd_oc vdd_buffers vdd_footer vdd_divider vdd_latch vdd_mux
+ vpp_wl vpp_dwl_bl vpp_dwl_blb vpp_eq vpp_iso vpp_oc vss kappa_core

* SUPPLY METERS
vmeter_vdd_wl vdd vdd_wl 0
vmeter_vdd_dwl_bl vdd vdd_dwl_bl 0
vmeter_vdd_dwl_blb vdd vdd_dwl_blb 0
vmeter_vdd_eq vdd vdd_eq 0
vmeter_vdd_iso vdd vdd_iso 0
vmeter_vdd_oc vdd vdd_oc 0
vmeter_vdd_buffers vdd vdd_buffers 0
vmeter_vdd_footer vdd vdd_footer 0
vmeter_vdd_divider vdd vdd_divider 0
vmeter_vdd_latch vdd vdd_latch 0
vmeter_vdd_mux vdd vdd_mux 0
vmeter_vpp_wl vpp vpp_wl 0
vmeter_vpp_dwl_bl vpp vpp_dwl_bl 0
vmeter_vpp_dwl_blb vpp vpp_dwl_blb 0
vmeter_vpp_eq vpp vpp_eq 0
vmeter_vpp_iso vpp vpp_iso 0
vmeter_vpp_oc vpp vpp_oc 0

* OUTPUT LOAD
xload0 load0 data_out0 vdd vss sg13g2_inv_1
xload1 load1 data_out1 vdd vss sg13g2_inv_1
xload2 load2 data_out2 vdd vss sg13g2_inv_1
xload3 load3 data_out3 vdd vss sg13g2_inv_1

.include spice/sequencer_io.spice
.include spice/kappa_macro.spice
.include spice/line_drivers.spice
.include spice/kappa_group.spice
.include spice/sense_strip.spice
