* retention: a one and a zero restored by a read, held 5 us with the word line low, then read again
* Row 0 starts with a weak one in column 0 and a weak zero in column 1 of group 0. The read at 4 ns
* restores them, the word line falls at 20.25 ns, and the levels are taken 5 us later, before the
* second read. The clock is stopped during the hold, with the sequencer idle and equalize on.
.model sequencer_model d_cosim(simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=200p)

vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0

* CLOCK
vclk clk_source 0 pwl(0 0
+ 0n 0 0.05n {vdd} 1n {vdd} 1.05n 0
+ 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0
+ 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0
+ 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0
+ 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0
+ 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0
+ 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0
+ 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0
+ 18n 0 18.05n {vdd} 19n {vdd} 19.05n 0
+ 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0
+ 22n 0 22.05n {vdd} 23n {vdd} 23.05n 0
+ 24n 0 24.05n {vdd} 25n {vdd} 25.05n 0
+ 26n 0 26.05n {vdd} 27n {vdd} 27.05n 0
+ 5016n 0 5016.05n {vdd} 5017n {vdd} 5017.05n 0
+ 5018n 0 5018.05n {vdd} 5019n {vdd} 5019.05n 0
+ 5020n 0 5020.05n {vdd} 5021n {vdd} 5021.05n 0
+ 5022n 0 5022.05n {vdd} 5023n {vdd} 5023.05n 0
+ 5024n 0 5024.05n {vdd} 5025n {vdd} 5025.05n 0
+ 5026n 0 5026.05n {vdd} 5027n {vdd} 5027.05n 0
+ 5028n 0 5028.05n {vdd} 5029n {vdd} 5029.05n 0
+ 5030n 0 5030.05n {vdd} 5031n {vdd} 5031.05n 0
+ 5032n 0 5032.05n {vdd} 5033n {vdd} 5033.05n 0
+ 5034n 0 5034.05n {vdd} 5035n {vdd} 5035.05n 0
+ 5036n 0 5036.05n {vdd} 5037n {vdd} 5037.05n 0
+ 5038n 0 5038.05n {vdd} 5039n {vdd} 5039.05n 0
+ 5040n 0 5040.05n {vdd} 5041n {vdd} 5041.05n 0
+ 5042n 0 5042.05n {vdd} 5043n {vdd} 5043.05n 0
+ 5044n 0 5044.05n {vdd} 5045n {vdd} 5045.05n 0
+ )

* REQUESTS
* Reads of row 0, column 0, accepted at 4 ns and at 5024 ns.
venable enable_source 0 pwl(0 0 3.5n 0 3.55n {vdd} 5n {vdd} 5.05n 0 5023.5n 0 5023.55n {vdd} 5025n {vdd} 5025.05n 0)
renable enable_source enable 50
rwrite write vss 50
raddr5 addr5 vss 50
raddr4 addr4 vss 50
raddr3 addr3 vss 50
raddr2 addr2 vss 50
raddr1 addr1 vss 50
raddr0 addr0 vss 50
rdata3 din3 vss 50
rdata2 din2 vss 50
rdata1 din1 vss 50
rdata0 din0 vss 50
runcompensated uncompensated vss 50

.include benches/macro_fixture.spice

.ic v(xmacro.xgroup0.xcolumn0.s0)={0.75*vdd} v(xmacro.xgroup0.xcolumn1.s0)={0.25*vdd}

.control
save v(xmacro.xgroup0.xcolumn0.s0) v(xmacro.xgroup0.xcolumn1.s0) v(data_out0) v(xmacro.xgroup0.bl0) v(xmacro.vbl) v(vdd)
tran 50p 5046n
meas tran one_restored find v(xmacro.xgroup0.xcolumn0.s0) at=20n
meas tran zero_restored find v(xmacro.xgroup0.xcolumn1.s0) at=20n
meas tran one_v find v(xmacro.xgroup0.xcolumn0.s0) at=5020.25n
meas tran zero_v find v(xmacro.xgroup0.xcolumn1.s0) at=5020.25n
meas tran first_read find v(data_out0) at=22n
meas tran second_read find v(data_out0) at=5042n
meas tran bl_compensated find v(xmacro.xgroup0.bl0) at=13.8n
meas tran vbl_level find v(xmacro.vbl) at=13.8n
let half = v(vdd)[0]/2
let read_errors = (first_read lt half) + (second_read lt half)
let bl_minus_vbl_mv = (bl_compensated - vbl_level)*1000
print one_v zero_v one_restored zero_restored read_errors bl_minus_vbl_mv
.endc
