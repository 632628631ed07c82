* model hold: a restored one and zero held with the word line low and the bitlines at vbl
* KLU, as in the read deck (model/read.sp)
.option klu
* The bench sets one_start and zero_start to the levels that the group read restored.

* LINES
* Idle state: word line low through its shifter, both dummy word lines high, bitlines at vbl.
rrow_in row_in vss 50
xrow row_in wl4 vdd vpp vss wl_shifter
rdummy_in dummy_in vdd 50
xdummy dummy_in dummy vdd vpp vss wl_shifter
xdivider vbl vdd vss vbl_divider
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvss vss 0 0

* CELLS
* Row 4 of the one column and row 6 of the zero column hold the levels, the other rows sit at vss.
xone vbl vbl vss vss vss vss wl4 vss vss vss vss vss vss vss vss vss vss vss dummy dummy vss cell_column
xzero vbl vbl vss vss vss vss wl4 vss vss vss vss vss vss vss vss vss vss vss dummy dummy vss cell_column
.ic v(xone.s4)={one_start} v(xzero.s4)={zero_start}
.csparam hold_time={hold_time}

.control
save v(xone.s4) v(xzero.s4)
tran 1n $&hold_time 0 10n
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(xone.s4) v(xzero.s4)
.endc
