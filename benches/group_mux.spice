* the column mux of one group's deck, on the lines of benches/group_drive.spice
* The mux drives data_out.
rcsel1 csel1 vss 1
rcsel2 csel2 vss 1
rcsel3 csel3 vss 1

* COLUMN MUX
* One mux takes the group's four columns, so every bitline carries one mux input as in the macro,
* where mux i takes column i of each group.
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 csel0 csel1 csel2 csel3 write_enable wd0 strobe data_out vdd vss column_mux

* LOAD OF THE OTHER MUXES
* strobe reaches all four muxes, estimated.
xload_strobe strobe vss cparasitic C=15f

* OUTPUT LOAD
* One kit gate input and 10 fF of wire, the load for which the datasheet gives the timing.
xload_out load_out data_out vdd vss sg13g2_buf_1
xwire_out data_out vss cparasitic C=10f
