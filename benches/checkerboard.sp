* checkerboard: writes four rows with a checkerboard (pattern 0) or its inverse (pattern 1), then reads them back
* quarter selects rows 4*quarter to 4*quarter+3; accesses start at 4 ns and run back to back every 20 ns.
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
* Each input changes 1 ns after the edge that accepts an access, to the next access's value.
venable enable_source 0 pwl(0 0 3.5n 0 3.55n {vdd})
renable enable_source enable 50
vwrite write_source 0 pwl(0 {vdd} 305n {vdd} 305.05n 0)
rwrite write_source write 50
vaddr5 addr5_source 0 {vdd*floor(quarter/2)}
raddr5 addr5_source addr5 50
vaddr4 addr4_source 0 {vdd*(quarter-2*floor(quarter/2))}
raddr4 addr4_source addr4 50
vaddr3 addr3_source 0 pulse(0 {vdd} 145n 50p 50p 159.95n 320n)
raddr3 addr3_source addr3 50
vaddr2 addr2_source 0 pulse(0 {vdd} 65n 50p 50p 79.95n 160n)
raddr2 addr2_source addr2 50
vaddr1 addr1_source 0 pulse(0 {vdd} 25n 50p 50p 39.95n 80n)
raddr1 addr1_source addr1 50
vaddr0 addr0_source 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
raddr0 addr0_source addr0 50
vuncompensated uncompensated_source 0 0
runcompensated uncompensated_source uncompensated 50

* Write data is the parity of row and column, so all four groups take the same bit.
vdata data_source 0 pwl(0 {vdd*pattern}
+ 5n {vdd*pattern} 5.05n {vdd*(1-pattern)}
+ 25n {vdd*(1-pattern)} 25.05n {vdd*pattern}
+ 45n {vdd*pattern} 45.05n {vdd*(1-pattern)}
+ 85n {vdd*(1-pattern)} 85.05n {vdd*pattern}
+ 105n {vdd*pattern} 105.05n {vdd*(1-pattern)}
+ 125n {vdd*(1-pattern)} 125.05n {vdd*pattern}
+ 165n {vdd*pattern} 165.05n {vdd*(1-pattern)}
+ 185n {vdd*(1-pattern)} 185.05n {vdd*pattern}
+ 205n {vdd*pattern} 205.05n {vdd*(1-pattern)}
+ 245n {vdd*(1-pattern)} 245.05n {vdd*pattern}
+ 265n {vdd*pattern} 265.05n {vdd*(1-pattern)}
+ 285n {vdd*(1-pattern)} 285.05n {vdd*pattern}
+ 325n {vdd*pattern} 325.05n {vdd*(1-pattern)}
+ 345n {vdd*(1-pattern)} 345.05n {vdd*pattern}
+ 365n {vdd*pattern} 365.05n {vdd*(1-pattern)}
+ 405n {vdd*(1-pattern)} 405.05n {vdd*pattern}
+ 425n {vdd*pattern} 425.05n {vdd*(1-pattern)}
+ 445n {vdd*(1-pattern)} 445.05n {vdd*pattern}
+ 485n {vdd*pattern} 485.05n {vdd*(1-pattern)}
+ 505n {vdd*(1-pattern)} 505.05n {vdd*pattern}
+ 525n {vdd*pattern} 525.05n {vdd*(1-pattern)}
+ 565n {vdd*(1-pattern)} 565.05n {vdd*pattern}
+ 585n {vdd*pattern} 585.05n {vdd*(1-pattern)}
+ 605n {vdd*(1-pattern)} 605.05n {vdd*pattern})
* pattern as a node, so the control block can read it
vpattern pattern_level 0 {pattern}

rdata3 data_source din3 50
rdata2 data_source din2 50
rdata1 data_source din1 50
rdata0 data_source din0 50

.include benches/macro_fixture.spice

.control
save v(vdd) v(pattern_level) v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(xmacro.vbl)
+ v(xmacro.xgroup0.bl0) v(xmacro.xgroup0.blb0) v(xmacro.xgroup0.bl1) v(xmacro.xgroup0.blb1)
+ v(xmacro.xgroup0.bl2) v(xmacro.xgroup0.blb2) v(xmacro.xgroup0.bl3) v(xmacro.xgroup0.blb3)
tran 50p 644n

let vdd = v(vdd)[0]
let pattern = v(pattern_level)[0]
let period = 20n
let first_read = 16
let last_read = 31
source $ROOT/benches/read_check.ngs
print read_errors
.endc
