* model noise: the pair with the access switch of row 4 on and the equalizer holding vbl
* The integrated output noise of the pair is the estimate of its kT/C noise.

* LINES
rhigh_line high_line vpp 50
rlow_line low_line vss 50
rsepb_line sepb_line vdd 50
xdivider vbl vdd vss vbl_divider
vvdd vdd 0 {vdd} ac 1
vvpp vpp 0 {vpp}
vvss vss 0 0

* PAIR
xcolumn bl blb low_line low_line low_line low_line high_line low_line low_line low_line low_line low_line
+ low_line low_line low_line low_line low_line low_line low_line high_line vss cell_column
xstrip bl blb bl1 blb1 bl2 blb2 bl3 blb3 high_line high_line low_line low_line sepb_line vbl vdd vss sense_strip
xmux bl blb bl1 blb1 bl2 blb2 bl3 blb3 low_line low_line low_line low_line low_line low_line low_line out vdd vss column_mux

.control
noise v(bl, blb) vvdd dec 20 1e3 1e12
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
