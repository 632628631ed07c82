* The deck defines .param vdd and, at its top level, the d_cosim model
* sequencer_model that loads build/cosim/sequencer_cosim.so.

.subckt sequencer_io clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0
+ din3 din2 din1 din0 uncompensated
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl_bl dwl_blb eq iso oc bias sense sep csel3 csel2 csel1 csel0
+ write_enable wd3 wd2 wd1 wd0 strobe ready vdd vss

* INPUT BRIDGES
* adc_bridge defaults to a 1 ns delay, which would add to every input edge. clk is a digital node,
* so that the clock's edges do not cut the analog time step.
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ainputs [%vd(reset_n vss) %vd(enable vss) %vd(write vss)
+ %vd(addr5 vss) %vd(addr4 vss) %vd(addr3 vss) %vd(addr2 vss) %vd(addr1 vss) %vd(addr0 vss)
+ %vd(din3 vss) %vd(din2 vss) %vd(din1 vss) %vd(din0 vss) %vd(uncompensated vss)]
+ [d_reset_n d_enable d_write d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_uncompensated] sequencer_adc

* LOGIC
* Output order follows the generated model: array_out[17:0], then control_out[16:0].
Acore [clk d_reset_n d_enable d_write d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_uncompensated]
+ [d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4
+ d_wl3 d_wl2 d_wl1 d_wl0 d_dwl_bl d_dwl_blb
+ d_eq d_iso d_oc d_bias d_sense d_sep d_csel3 d_csel2 d_csel1 d_csel0
+ d_write_enable d_wd3 d_wd2 d_wd1 d_wd0 d_strobe d_ready] sequencer_model

* OUTPUT BRIDGES
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Aoutputs [d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4
+ d_wl3 d_wl2 d_wl1 d_wl0 d_dwl_bl d_dwl_blb
+ d_eq d_iso d_oc d_bias d_sense d_sep d_csel3 d_csel2 d_csel1 d_csel0
+ d_write_enable d_wd3 d_wd2 d_wd1 d_wd0 d_strobe d_ready]
+ [%vd(wl15 vss) %vd(wl14 vss) %vd(wl13 vss) %vd(wl12 vss) %vd(wl11 vss) %vd(wl10 vss)
+ %vd(wl9 vss) %vd(wl8 vss) %vd(wl7 vss) %vd(wl6 vss) %vd(wl5 vss) %vd(wl4 vss)
+ %vd(wl3 vss) %vd(wl2 vss) %vd(wl1 vss) %vd(wl0 vss) %vd(dwl_bl vss) %vd(dwl_blb vss)
+ %vd(eq vss) %vd(iso vss) %vd(oc vss) %vd(bias vss) %vd(sense vss) %vd(sep vss)
+ %vd(csel3 vss) %vd(csel2 vss) %vd(csel1 vss) %vd(csel0 vss) %vd(write_enable vss)
+ %vd(wd3 vss) %vd(wd2 vss) %vd(wd1 vss) %vd(wd0 vss) %vd(strobe vss) %vd(ready vss)]
+ sequencer_dac

.ends sequencer_io
