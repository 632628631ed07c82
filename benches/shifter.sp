* shifter: wl_shifter energy, edges and delays at 50 MHz into 1 fF and 20 fF
* Own energy is what a shifter draws from its vpp over one rise and one fall, less the energy that
* its load takes from vpp. The load's share is vpp times the charge metered into the load on the
* rise, which is C*vpp^2 for the corner's own capacitance. vdd_energy_pj is the 1 fF shifter's vdd
* pin together with the kit buffer that drives its input.

vvss vss 0 0

* SUPPLIES
* Every function has its own source so that each energy is metered alone.
vvdd_buffer_light vdd_buffer_light 0 {vdd}
vvdd_buffer_heavy vdd_buffer_heavy 0 {vdd}
vvdd_light vdd_light 0 {vdd}
vvdd_heavy vdd_heavy 0 {vdd}
vvpp_light vpp_light 0 {vpp}
vvpp_heavy vpp_heavy 0 {vpp}

* INPUT
* 50 MHz square wave with 50 ps edges through 50 Ohm, first edge at 5 ns
vsource source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rsource source drive 50

* 1 FF LINE
xbuffer_light in_light drive vdd_buffer_light vss sg13g2_buf_1
xshifter_light in_light out_light vdd_light vpp_light vss wl_shifter
vmeter_light out_light load_light 0
xload_light load_light vss cparasitic C=1f

* 20 FF LINE
xbuffer_heavy in_heavy drive vdd_buffer_heavy vss sg13g2_buf_1
xshifter_heavy in_heavy out_heavy vdd_heavy vpp_heavy vss wl_shifter
vmeter_heavy out_heavy load_heavy 0
xload_heavy load_heavy vss cparasitic C=20f

.control
save v(in_light) v(out_light) v(in_heavy) v(out_heavy) v(vpp_light) v(vpp_heavy) v(vdd_light)
+ i(vvpp_light) i(vvpp_heavy) i(vvdd_light) i(vvdd_buffer_light) i(vmeter_light) i(vmeter_heavy)
tran 5p 65n

* LEVELS
meas tran vpp_level find v(vpp_light) at=1n
meas tran vdd_level find v(vdd_light) at=1n
let vpp_low = 0.1*vpp_level
let vpp_middle = 0.5*vpp_level
let vpp_high = 0.9*vpp_level
let vdd_middle = 0.5*vdd_level

* ENERGY
* Two whole cycles, 22 to 62 ns, each with the rise at 25 or 45 ns and the fall at 35 or 55 ns
let power_vpp_light = -v(vpp_light)*i(vvpp_light)
let power_vpp_heavy = -v(vpp_heavy)*i(vvpp_heavy)
let power_vdd_light = -v(vdd_light)*(i(vvdd_light) + i(vvdd_buffer_light))
meas tran energy_vpp_light integ power_vpp_light from=22n to=62n
meas tran energy_vpp_heavy integ power_vpp_heavy from=22n to=62n
meas tran energy_vdd_light integ power_vdd_light from=22n to=62n
meas tran charge_light integ i(vmeter_light) from=22n to=32n
meas tran charge_heavy integ i(vmeter_heavy) from=22n to=32n
let load_light_pj = vpp_level*charge_light*1e12
let load_heavy_pj = vpp_level*charge_heavy*1e12
let own_energy_pj = energy_vpp_light/2*1e12 - load_light_pj
let own_energy_20f_pj = energy_vpp_heavy/2*1e12 - load_heavy_pj
let vdd_energy_pj = energy_vdd_light/2*1e12
print own_energy_pj own_energy_20f_pj vdd_energy_pj load_light_pj load_heavy_pj

* EDGES
* 10 to 90 %, second rise and second fall
meas tran rise_light trig v(out_light) val=$&vpp_low rise=2 targ v(out_light) val=$&vpp_high rise=2
meas tran fall_light trig v(out_light) val=$&vpp_high fall=2 targ v(out_light) val=$&vpp_low fall=2
meas tran rise_heavy trig v(out_heavy) val=$&vpp_low rise=2 targ v(out_heavy) val=$&vpp_high rise=2
meas tran fall_heavy trig v(out_heavy) val=$&vpp_high fall=2 targ v(out_heavy) val=$&vpp_low fall=2
let rise_1f_ns = rise_light*1e9
let fall_1f_ns = fall_light*1e9
let rise_ns = rise_heavy*1e9
let fall_ns = fall_heavy*1e9
print rise_1f_ns fall_1f_ns rise_ns fall_ns

* DELAYS
* From the shifter's own input at vdd/2 to its output at vpp/2, 20 fF
meas tran delay_rise trig v(in_heavy) val=$&vdd_middle rise=2 targ v(out_heavy) val=$&vpp_middle rise=2
meas tran delay_fall trig v(in_heavy) val=$&vdd_middle fall=2 targ v(out_heavy) val=$&vpp_middle fall=2
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
print delay_rise_ns delay_fall_ns
.endc
