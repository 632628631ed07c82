* The deck defines .param vdd and output_skew and, at its top level, the d_cosim model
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
* The deck sets output_skew to 1 for the worst skew of the routed outputs, or to 0 for every line
* at the d_cosim delay (200 ps). The skew nearly doubles a macro access's CPU time, because the
* late lines add edges of their own.
.if (output_skew == 1)
Acore [clk d_reset_n d_enable d_write d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_uncompensated]
+ [early_wl15 early_wl14 early_wl13 early_wl12 early_wl11 early_wl10 early_wl9 early_wl8 early_wl7
+ early_wl6 early_wl5 early_wl4 early_wl3 early_wl2 early_wl1 early_wl0 d_dwl_bl d_dwl_blb early_eq
+ d_iso early_oc early_bias d_sense d_sep early_csel3 early_csel2 early_csel1 early_csel0
+ early_write_enable early_wd3 early_wd2 early_wd1 early_wd0 d_strobe d_ready] sequencer_model

* OUTPUT SKEW
* The routed sequencer's outputs switch 0.2 to 0.8 ns after their clock edge, and at one library
* corner within output_spread (0.25 ns) of each other (flow/constraint.sdc). Only the spread reaches
* the array, so the d_cosim delay stands for the early lines at every corner and these buffers
* delay the others by the whole spread. Each late line shortens a critical interval: word line to
* sense (charge sharing), oc off to iso on (break before make) and csel to strobe (data-line split).
.model late_output d_buffer(rise_delay=250p fall_delay=250p)
Alate_wl15 early_wl15 d_wl15 late_output
Alate_wl14 early_wl14 d_wl14 late_output
Alate_wl13 early_wl13 d_wl13 late_output
Alate_wl12 early_wl12 d_wl12 late_output
Alate_wl11 early_wl11 d_wl11 late_output
Alate_wl10 early_wl10 d_wl10 late_output
Alate_wl9 early_wl9 d_wl9 late_output
Alate_wl8 early_wl8 d_wl8 late_output
Alate_wl7 early_wl7 d_wl7 late_output
Alate_wl6 early_wl6 d_wl6 late_output
Alate_wl5 early_wl5 d_wl5 late_output
Alate_wl4 early_wl4 d_wl4 late_output
Alate_wl3 early_wl3 d_wl3 late_output
Alate_wl2 early_wl2 d_wl2 late_output
Alate_wl1 early_wl1 d_wl1 late_output
Alate_wl0 early_wl0 d_wl0 late_output
Alate_eq early_eq d_eq late_output
Alate_oc early_oc d_oc late_output
Alate_bias early_bias d_bias late_output
Alate_csel3 early_csel3 d_csel3 late_output
Alate_csel2 early_csel2 d_csel2 late_output
Alate_csel1 early_csel1 d_csel1 late_output
Alate_csel0 early_csel0 d_csel0 late_output
Alate_write_enable early_write_enable d_write_enable late_output
Alate_wd3 early_wd3 d_wd3 late_output
Alate_wd2 early_wd2 d_wd2 late_output
Alate_wd1 early_wd1 d_wd1 late_output
Alate_wd0 early_wd0 d_wd0 late_output
.else
Acore [clk d_reset_n d_enable d_write d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_uncompensated]
+ [d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4
+ d_wl3 d_wl2 d_wl1 d_wl0 d_dwl_bl d_dwl_blb
+ d_eq d_iso d_oc d_bias d_sense d_sep d_csel3 d_csel2 d_csel1 d_csel0
+ d_write_enable d_wd3 d_wd2 d_wd1 d_wd0 d_strobe d_ready] sequencer_model
.endif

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
