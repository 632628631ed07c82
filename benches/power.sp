* power: supply power from vdd and vpp together, reading rows 0 to 7 back to back at 50 MHz
* The average is taken over the last seven of eight reads. The sequencer's own power is not simulated.
* Each block's energy per access is printed by supply in pJ. load_vdd_pj is the bench's output load.
.model sequencer_model d_cosim(simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=200p)
* Every sequencer output 0.2 ns after its edge. The rows and retention benches carry the worst skew
* at every corner, and here it would nearly double the CPU time.
.param output_skew=0

vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0

* CLOCK
.include benches/sequencer_clock.spice

* REQUESTS
* The row steps by one every access and the column stays 0.
venable enable_source 0 pwl(0 0 3.5n 0 3.55n {vdd})
renable enable_source enable 50
rwrite write vss 50
raddr5 addr5 vss 50
vrow2 row2_source 0 pulse(0 {vdd} 65n 50p 50p 79.95n 160n)
raddr4 row2_source addr4 50
vrow1 row1_source 0 pulse(0 {vdd} 25n 50p 50p 39.95n 80n)
raddr3 row1_source addr3 50
vrow0 row0_source 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
raddr2 row0_source addr2 50
raddr1 addr1 vss 50
raddr0 addr0 vss 50
rdata3 din3 vss 50
rdata2 din2 vss 50
rdata1 din1 vss 50
rdata0 din0 vss 50
runcompensated uncompensated vss 50

.include benches/macro_fixture.spice

.control
save v(vdd) v(vpp) i(vvdd) i(vvpp) v(xmacro.xgroup0.bl0) v(xmacro.vbl)
+ i(vmeter_vdd_wl) i(vmeter_vdd_dwl_bl) i(vmeter_vdd_dwl_blb) i(vmeter_vdd_eq) i(vmeter_vdd_iso)
+ i(vmeter_vdd_oc) i(vmeter_vdd_buffers) i(vmeter_vdd_footer) i(vmeter_vdd_divider) i(vmeter_vdd_latch)
+ i(vmeter_vdd_mux) i(vmeter_vpp_wl) i(vmeter_vpp_dwl_bl) i(vmeter_vpp_dwl_blb) i(vmeter_vpp_eq)
+ i(vmeter_vpp_iso) i(vmeter_vpp_oc)
tran 50p 164n

* TOTAL
let supply = -(v(vdd)*i(vvdd) + v(vpp)*i(vvpp))
let from_vpp = -v(vpp)*i(vvpp)
meas tran energy integ supply from=24n to=164n
meas tran energy_vpp integ from_vpp from=24n to=164n
let total_uw = energy/140n*1e6
let vpp_uw = energy_vpp/140n*1e6
let total_pj = energy/7*1e12
let vpp_pj = energy_vpp/7*1e12
let vdd_pj = total_pj - vpp_pj
print total_uw vpp_uw total_pj vpp_pj vdd_pj

* BLOCKS
let metered_pj = 0
let metered_vdd_pj = 0
foreach block wl dwl_bl dwl_blb eq iso oc
  let power = v(vpp)*i(vmeter_vpp_$block)
  meas tran energy_block integ power from=24n to=164n
  let {$block}_vpp_pj = energy_block/7*1e12
  let metered_pj = metered_pj + {$block}_vpp_pj
  print {$block}_vpp_pj
end
foreach block wl dwl_bl dwl_blb eq iso oc buffers footer divider latch mux
  let power = v(vdd)*i(vmeter_vdd_$block)
  meas tran energy_block integ power from=24n to=164n
  let {$block}_vdd_pj = energy_block/7*1e12
  let metered_pj = metered_pj + {$block}_vdd_pj
  let metered_vdd_pj = metered_vdd_pj + {$block}_vdd_pj
  print {$block}_vdd_pj
end
let load_vdd_pj = vdd_pj - metered_vdd_pj
let unmetered_pj = total_pj - metered_pj - load_vdd_pj
print load_vdd_pj unmetered_pj

* BITLINE AND REFERENCE
meas tran bl_compensated find v(xmacro.xgroup0.bl0) at=153.8n
meas tran vbl_level find v(xmacro.vbl) at=153.8n
let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000
print bl_minus_vbl_mv
.endc
