* The deck defines .param vdd and output_skew and, at its top level, the d_cosim model
* sequencer_model that loads build/cosim/sequencer_cosim.so.

.subckt sequencer_io clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0
+ din3 din2 din1 din0 uncompensated
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 eq3 eq2 eq1 eq0 iso3 iso2
+ iso1 iso0 oc3 oc2 oc1 oc0 fx3 fx2 fx1 fx0 dwl_bl3 dwl_bl2 dwl_bl1 dwl_bl0 dwl_blb3 dwl_blb2
+ dwl_blb1 dwl_blb0 bias3 bias2 bias1 bias0 sense3 sense2 sense1 sense0 sep3 sep2 sep1 sep0 csel3
+ csel2 csel1 csel0 write_enable wd3 wd2 wd1 wd0 strobe ready vdd vss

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
* Output order follows the generated model, which sorts its vectors by width: control_out[6:0],
* wl_out[15:0], strip_out[15:0], then switch_out[23:0]. The deck sets output_skew to 1 for the worst
* skew of the routed outputs, or to 0 for every line at the d_cosim delay (200 ps). The skew nearly
* doubles a macro access's CPU time, because the late lines add edges of their own.
.if (output_skew == 1)
Acore [clk d_reset_n d_enable d_write d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_uncompensated]
+ [early_write_enable early_wd3 early_wd2 early_wd1 early_wd0 d_strobe d_ready early_wl15 early_wl14
+ early_wl13 early_wl12 early_wl11 early_wl10 early_wl9 early_wl8 early_wl7 early_wl6 early_wl5
+ early_wl4 early_wl3 early_wl2 early_wl1 early_wl0 early_bias3 early_bias2 early_bias1 early_bias0
+ d_sense3 d_sense2 d_sense1 d_sense0 d_sep3 d_sep2 d_sep1 d_sep0 early_csel3 early_csel2
+ early_csel1 early_csel0 early_eq3 early_eq2 early_eq1 early_eq0 d_iso3 d_iso2 d_iso1 d_iso0
+ early_oc3 early_oc2 early_oc1 early_oc0 early_fx3 early_fx2 early_fx1 early_fx0 d_dwl_bl3
+ d_dwl_bl2 d_dwl_bl1 d_dwl_bl0 d_dwl_blb3 d_dwl_blb2 d_dwl_blb1 d_dwl_blb0] sequencer_model

* OUTPUT SKEW
* The routed sequencer's outputs switch 0.2 to 0.8 ns after their clock edge, and at one library
* corner within output_spread (0.25 ns) of each other (flow/constraint.sdc). Only the spread reaches
* the array, so the d_cosim delay stands for the early lines at every corner and these buffers
* delay the others by the whole spread. Each late line shortens a critical interval: word line to
* sense (charge sharing), oc off to iso on (break before make) and csel on to strobe off (data-line
* split).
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
Alate_eq3 early_eq3 d_eq3 late_output
Alate_eq2 early_eq2 d_eq2 late_output
Alate_eq1 early_eq1 d_eq1 late_output
Alate_eq0 early_eq0 d_eq0 late_output
Alate_oc3 early_oc3 d_oc3 late_output
Alate_oc2 early_oc2 d_oc2 late_output
Alate_oc1 early_oc1 d_oc1 late_output
Alate_oc0 early_oc0 d_oc0 late_output
Alate_fx3 early_fx3 d_fx3 late_output
Alate_fx2 early_fx2 d_fx2 late_output
Alate_fx1 early_fx1 d_fx1 late_output
Alate_fx0 early_fx0 d_fx0 late_output
Alate_bias3 early_bias3 d_bias3 late_output
Alate_bias2 early_bias2 d_bias2 late_output
Alate_bias1 early_bias1 d_bias1 late_output
Alate_bias0 early_bias0 d_bias0 late_output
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
+ [d_write_enable d_wd3 d_wd2 d_wd1 d_wd0 d_strobe d_ready d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10
+ d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0 d_bias3 d_bias2 d_bias1 d_bias0
+ d_sense3 d_sense2 d_sense1 d_sense0 d_sep3 d_sep2 d_sep1 d_sep0 d_csel3 d_csel2 d_csel1 d_csel0
+ d_eq3 d_eq2 d_eq1 d_eq0 d_iso3 d_iso2 d_iso1 d_iso0 d_oc3 d_oc2 d_oc1 d_oc0 d_fx3 d_fx2 d_fx1
+ d_fx0 d_dwl_bl3 d_dwl_bl2 d_dwl_bl1 d_dwl_bl0 d_dwl_blb3 d_dwl_blb2 d_dwl_blb1 d_dwl_blb0] sequencer_model
.endif

* OUTPUT BRIDGES
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Aoutputs [d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1
+ d_wl0 d_eq3 d_eq2 d_eq1 d_eq0 d_iso3 d_iso2 d_iso1 d_iso0 d_oc3 d_oc2 d_oc1 d_oc0 d_fx3 d_fx2
+ d_fx1 d_fx0 d_dwl_bl3 d_dwl_bl2 d_dwl_bl1 d_dwl_bl0 d_dwl_blb3 d_dwl_blb2 d_dwl_blb1 d_dwl_blb0
+ d_bias3 d_bias2 d_bias1 d_bias0 d_sense3 d_sense2 d_sense1 d_sense0 d_sep3 d_sep2 d_sep1 d_sep0
+ d_csel3 d_csel2 d_csel1 d_csel0 d_write_enable d_wd3 d_wd2 d_wd1 d_wd0 d_strobe d_ready]
+ [%vd(wl15 vss) %vd(wl14 vss) %vd(wl13 vss) %vd(wl12 vss) %vd(wl11 vss) %vd(wl10 vss) %vd(wl9 vss)
+ %vd(wl8 vss) %vd(wl7 vss) %vd(wl6 vss) %vd(wl5 vss) %vd(wl4 vss) %vd(wl3 vss) %vd(wl2 vss)
+ %vd(wl1 vss) %vd(wl0 vss) %vd(eq3 vss) %vd(eq2 vss) %vd(eq1 vss) %vd(eq0 vss) %vd(iso3 vss)
+ %vd(iso2 vss) %vd(iso1 vss) %vd(iso0 vss) %vd(oc3 vss) %vd(oc2 vss) %vd(oc1 vss) %vd(oc0 vss)
+ %vd(fx3 vss) %vd(fx2 vss) %vd(fx1 vss) %vd(fx0 vss) %vd(dwl_bl3 vss) %vd(dwl_bl2 vss)
+ %vd(dwl_bl1 vss) %vd(dwl_bl0 vss) %vd(dwl_blb3 vss) %vd(dwl_blb2 vss) %vd(dwl_blb1 vss)
+ %vd(dwl_blb0 vss) %vd(bias3 vss) %vd(bias2 vss) %vd(bias1 vss) %vd(bias0 vss) %vd(sense3 vss)
+ %vd(sense2 vss) %vd(sense1 vss) %vd(sense0 vss) %vd(sep3 vss) %vd(sep2 vss) %vd(sep1 vss)
+ %vd(sep0 vss) %vd(csel3 vss) %vd(csel2 vss) %vd(csel1 vss) %vd(csel0 vss) %vd(write_enable vss)
+ %vd(wd3 vss) %vd(wd2 vss) %vd(wd1 vss) %vd(wd0 vss) %vd(strobe vss) %vd(ready vss)]
+ sequencer_dac

.ends sequencer_io
