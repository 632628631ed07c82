* kappa_macro under its sequencer
* The deck drives vdd, vpp, vss, clk_source, enable, write, addr5..addr0, din3..din0 and uncompensated,
* and defines the d_cosim model sequencer_model. The clock is 500 MHz with rising edges on even ns.

* CLOCK AND RESET
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 3.5n 0 3.55n {vdd})
rreset reset_source reset_n 50

* SEQUENCER
xsequencer clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 uncompensated
+ s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1 s_wl0
+ s_dwl_bl s_dwl_blb s_eq s_iso s_oc s_bias s_sense s_sep s_csel3 s_csel2 s_csel1 s_csel0
+ s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe ready vdd vss sequencer_io

* MACRO
xmacro s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1 s_wl0
+ s_dwl_bl s_dwl_blb s_eq s_iso s_oc s_bias s_sense s_sep
+ s_csel3 s_csel2 s_csel1 s_csel0 s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe
+ data_out3 data_out2 data_out1 data_out0 vdd vpp vss kappa_macro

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
