* power: supply power from vdd and vpp together, reading rows 0 and 1 back to back at 50 MHz, row n in group n
* The sequencer runs as the kit's standard cells on transistors (its routed netlist from the flow, with
* the clock tree and routed wires) from the macro's own vdd, so the total counts every device of the macro.
* The figures are those of the second read. The first starts from the settled reference.
* Each item of the power budget is printed in pJ an access. load_vdd_pj is the bench's output load.
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0
vbench bench_vdd 0 {vdd}

* CLOCK
* 500 MHz, rising on even ns, from a kit buffer on the bench's own supply
vclock clock_source 0 pulse(0 {vdd} 1.975n 50p 50p 0.95n 2n)
xclock_driver clk clock_source bench_vdd vss sg13g2_buf_4

* RESET AND REQUESTS
* The routed sequencer takes its inputs up to 0.6 ns after a clock edge, so every request input
* changes 0.5 ns after one. The clock's first edge comes at 2 ns. reset_n ends at 0.25 ns and enable
* rises at 0.5 ns, as after an edge at 0 ns, so the first access is accepted at 2 ns. Access n reads
* row n of group n.
vreset reset_source 0 pwl(0 0 0.25n 0 0.3n {vdd})
rreset reset_source reset_n 50
venable enable_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
renable enable_source enable 50
rwrite write vss 50
raddr5 addr5 vss 50
raddr4 addr4 vss 50
raddr3 addr3 vss 50
raddr1 addr1 vss 50
vrow0 row0_source 0 pulse(0 {vdd} 2.5n 50p 50p 19.95n 40n)
raddr2 row0_source addr2 50
raddr0 row0_source addr0 50
rdata3 din3 vss 50
rdata2 din2 vss 50
rdata1 din1 vss 50
rdata0 din0 vss 50
runcompensated uncompensated vss 50

* STORED WORDS
* Read n expects bit i to be (i + n) mod 2. Odd rows sit on blb, so their cells store the inverse.
.ic v(xmacro.xgroup0.xcolumn0.s0)=0 v(xmacro.xgroup0.xcolumn1.s0)={vdd}
+ v(xmacro.xgroup0.xcolumn2.s0)=0 v(xmacro.xgroup0.xcolumn3.s0)={vdd}
+ v(xmacro.xgroup1.xcolumn0.s1)=0 v(xmacro.xgroup1.xcolumn1.s1)={vdd}
+ v(xmacro.xgroup1.xcolumn2.s1)=0 v(xmacro.xgroup1.xcolumn3.s1)={vdd}

* SEQUENCER
xsequencer clk reset_n enable write addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 uncompensated
+ s_wl15 s_wl14 s_wl13 s_wl12 s_wl11 s_wl10 s_wl9 s_wl8 s_wl7 s_wl6 s_wl5 s_wl4 s_wl3 s_wl2 s_wl1
+ s_wl0 s_eq3 s_eq2 s_eq1 s_eq0 s_iso3 s_iso2 s_iso1 s_iso0 s_oc3 s_oc2 s_oc1 s_oc0 s_fx3 s_fx2
+ s_fx1 s_fx0 s_dwl_bl3 s_dwl_bl2 s_dwl_bl1 s_dwl_bl0 s_dwl_blb3 s_dwl_blb2 s_dwl_blb1 s_dwl_blb0
+ s_bias3 s_bias2 s_bias1 s_bias0 s_sense3 s_sense2 s_sense1 s_sense0 s_sep3 s_sep2 s_sep1 s_sep0
+ s_csel3 s_csel2 s_csel1 s_csel0 s_write_enable s_wd3 s_wd2 s_wd1 s_wd0 s_strobe ready
+ vdd_sequencer vss sequencer_cells
vmeter_vdd_sequencer vdd vdd_sequencer 0

.include benches/macro_core.spice
.include build/cells/sequencer_cells.spice

.control
save v(vdd) v(vpp) i(vvdd) i(vvpp) v(xmacro.bl4) v(xmacro.vbl)
+ v(data_out0) v(data_out1) v(data_out2) v(data_out3) i(vmeter_vdd_sequencer)
+ i(vmeter_vdd_shifters) i(vmeter_vdd_buffers) i(vmeter_vdd_footer) i(vmeter_vdd_divider)
+ i(vmeter_vdd_return) i(vmeter_vdd_latch) i(vmeter_vdd_mux) i(vmeter_vpp_row) i(vmeter_vpp_eq)
+ i(vmeter_vpp_iso) i(vmeter_vpp_oc) i(vmeter_vpp_fx) i(vmeter_vpp_dwl)
save v.xmacro.xdrivers.xrow0.vline#branch
save v.xmacro.xdrivers.xrow1.vline#branch
save v.xmacro.xdrivers.xrow2.vline#branch
save v.xmacro.xdrivers.xrow3.vline#branch
save v.xmacro.xdrivers.xrow4.vline#branch
save v.xmacro.xdrivers.xrow5.vline#branch
save v.xmacro.xdrivers.xrow6.vline#branch
save v.xmacro.xdrivers.xrow7.vline#branch
save v.xmacro.xdrivers.xrow8.vline#branch
save v.xmacro.xdrivers.xrow9.vline#branch
save v.xmacro.xdrivers.xrow10.vline#branch
save v.xmacro.xdrivers.xrow11.vline#branch
save v.xmacro.xdrivers.xrow12.vline#branch
save v.xmacro.xdrivers.xrow13.vline#branch
save v.xmacro.xdrivers.xrow14.vline#branch
save v.xmacro.xdrivers.xrow15.vline#branch
save v.xmacro.xdrivers.xlines0.xeq.vline#branch v.xmacro.xdrivers.xlines0.xiso.vline#branch v.xmacro.xdrivers.xlines0.xoc.vline#branch v.xmacro.xdrivers.xlines0.xfx.vline#branch
save v.xmacro.xdrivers.xlines0.xdwl_bl.vline#branch v.xmacro.xdrivers.xlines0.xdwl_blb.vline#branch
save v.xmacro.xdrivers.xlines1.xeq.vline#branch v.xmacro.xdrivers.xlines1.xiso.vline#branch v.xmacro.xdrivers.xlines1.xoc.vline#branch v.xmacro.xdrivers.xlines1.xfx.vline#branch
save v.xmacro.xdrivers.xlines1.xdwl_bl.vline#branch v.xmacro.xdrivers.xlines1.xdwl_blb.vline#branch
save v.xmacro.xdrivers.xlines2.xeq.vline#branch v.xmacro.xdrivers.xlines2.xiso.vline#branch v.xmacro.xdrivers.xlines2.xoc.vline#branch v.xmacro.xdrivers.xlines2.xfx.vline#branch
save v.xmacro.xdrivers.xlines2.xdwl_bl.vline#branch v.xmacro.xdrivers.xlines2.xdwl_blb.vline#branch
save v.xmacro.xdrivers.xlines3.xeq.vline#branch v.xmacro.xdrivers.xlines3.xiso.vline#branch v.xmacro.xdrivers.xlines3.xoc.vline#branch v.xmacro.xdrivers.xlines3.xfx.vline#branch
save v.xmacro.xdrivers.xlines3.xdwl_bl.vline#branch v.xmacro.xdrivers.xlines3.xdwl_blb.vline#branch
tran 50p 42n

* TOTAL
let supply = -(v(vdd)*i(vvdd) + v(vpp)*i(vvpp))
let from_vpp = -v(vpp)*i(vvpp)
meas tran energy integ supply from=22n to=42n
meas tran energy_vpp integ from_vpp from=22n to=42n
let total_uw = energy/20n*1e6
let vpp_uw = energy_vpp/20n*1e6
let total_pj = energy*1e12
let vpp_pj = energy_vpp*1e12
let vdd_pj = total_pj - vpp_pj
print total_uw vpp_uw total_pj vpp_pj vdd_pj

* SUPPLY PINS
foreach pin row eq iso oc fx dwl
  let power = v(vpp)*i(vmeter_vpp_$pin)
  meas tran energy_pin integ power from=22n to=42n
  let {$pin}_vpp_pj = energy_pin*1e12
end
let metered_pj = 0
foreach pin row eq iso oc fx dwl
  let metered_pj = metered_pj + {$pin}_vpp_pj
end
foreach pin sequencer shifters buffers footer divider return latch mux
  let power = v(vdd)*i(vmeter_vdd_$pin)
  meas tran energy_pin integ power from=22n to=42n
  let {$pin}_vdd_pj = energy_pin*1e12
  let metered_pj = metered_pj + {$pin}_vdd_pj
  print {$pin}_vdd_pj
end

* LINE LOADS
* Each line takes the charge of its load from vpp once an access, so that charge times vpp is the
* line's floor, C times vpp squared, and the rest of its supply pin's energy is its shifters' own.
let vpp_level = v(vpp)[0]
foreach line row eq iso oc fx dwl_bl dwl_blb
  let {$line}_charge = 0
end
let row = 0
while row lt 16
  set node = "v.xmacro.xdrivers.xrow$&row"
  let current = i({$node}.vline)
  let charging = (current + abs(current))/2
  meas tran charge integ charging from=22n to=42n
  let row_charge = row_charge + charge
  let row = row + 1
end
let group = 0
while group lt 4
  set group_node = "v.xmacro.xdrivers.xlines$&group"
  foreach line eq iso oc fx dwl_bl dwl_blb
    set node = "{$group_node}.x$line"
    let current = i({$node}.vline)
    let charging = (current + abs(current))/2
    meas tran charge integ charging from=22n to=42n
    let {$line}_charge = {$line}_charge + charge
  end
  let group = group + 1
end
let dwl_charge = dwl_bl_charge + dwl_blb_charge
let floor_total_pj = 0
foreach line row eq iso oc fx dwl
  let {$line}_load_ff = {$line}_charge/vpp_level*1e15
  let {$line}_floor_pj = {$line}_charge*vpp_level*1e12
  let {$line}_own_pj = {$line}_vpp_pj - {$line}_floor_pj
  let floor_total_pj = floor_total_pj + {$line}_floor_pj
  print {$line}_load_ff {$line}_floor_pj {$line}_vpp_pj {$line}_own_pj
end

* BUDGET ITEMS
let lines_pj = floor_total_pj
let shifters_own_pj = vpp_pj - floor_total_pj
let latches_pj = latch_vdd_pj
let footer_pj = footer_vdd_pj
let reference_pj = divider_vdd_pj + return_vdd_pj
let logic_pj = buffers_vdd_pj + mux_vdd_pj + shifters_vdd_pj
let sequencer_pj = sequencer_vdd_pj
let analog_pj = total_pj - sequencer_pj
let analog_uw = analog_pj*1e-12/20n*1e6
let load_vdd_pj = vdd_pj - sequencer_pj - latches_pj - footer_pj - reference_pj - logic_pj
let unmetered_pj = total_pj - metered_pj - load_vdd_pj
print sequencer_pj analog_pj analog_uw lines_pj shifters_own_pj latches_pj footer_pj reference_pj logic_pj
+ load_vdd_pj unmetered_pj

* READ DATA
let half = v(vdd)[0]/2
let read_errors = 0
let access = 0
while access lt 2
  let bit = 0
  while bit lt 4
    let expected = bit + access - 2*floor((bit + access)/2)
    let t_out = 2n + 20n*access + 18n
    meas tran out find v(data_out$&bit) at=$&t_out
    if (out gt half) ne expected
      let read_errors = read_errors + 1
    end
    let bit = bit + 1
  end
  let access = access + 1
end
print read_errors

* BITLINE AND REFERENCE
meas tran bl_compensated find v(xmacro.bl4) at=31.8n
meas tran vbl_level find v(xmacro.vbl) at=31.8n
let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000
print bl_minus_vbl_mv
.endc
