* kappa_group: four columns with their sub-word drivers, sense strip and charge return
* The strip and the charge return have their own vdd pins, so that a testbench can meter them.
.subckt kappa_group
+ row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7 row_b8 row_b9 row_b10 row_b11 row_b12
+ row_b13 row_b14 row_b15
+ fx eq iso oc dwl_bl dwl_blb fg sepb vbl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 vdd_latch vdd_return vpp vss

* SUB-WORD DRIVERS
* eq is high whenever the group is idle, so it holds the open row's local line low there.
xdriver0 row_b0 fx eq wl0 vpp vss subword_driver
xdriver1 row_b1 fx eq wl1 vpp vss subword_driver
xdriver2 row_b2 fx eq wl2 vpp vss subword_driver
xdriver3 row_b3 fx eq wl3 vpp vss subword_driver
xdriver4 row_b4 fx eq wl4 vpp vss subword_driver
xdriver5 row_b5 fx eq wl5 vpp vss subword_driver
xdriver6 row_b6 fx eq wl6 vpp vss subword_driver
xdriver7 row_b7 fx eq wl7 vpp vss subword_driver
xdriver8 row_b8 fx eq wl8 vpp vss subword_driver
xdriver9 row_b9 fx eq wl9 vpp vss subword_driver
xdriver10 row_b10 fx eq wl10 vpp vss subword_driver
xdriver11 row_b11 fx eq wl11 vpp vss subword_driver
xdriver12 row_b12 fx eq wl12 vpp vss subword_driver
xdriver13 row_b13 fx eq wl13 vpp vss subword_driver
xdriver14 row_b14 fx eq wl14 vpp vss subword_driver
xdriver15 row_b15 fx eq wl15 vpp vss subword_driver

* LOCAL WORD LINES
* Estimated wire across the four columns.
xwire_wl0 wl0 vss cparasitic C=2f
xwire_wl1 wl1 vss cparasitic C=2f
xwire_wl2 wl2 vss cparasitic C=2f
xwire_wl3 wl3 vss cparasitic C=2f
xwire_wl4 wl4 vss cparasitic C=2f
xwire_wl5 wl5 vss cparasitic C=2f
xwire_wl6 wl6 vss cparasitic C=2f
xwire_wl7 wl7 vss cparasitic C=2f
xwire_wl8 wl8 vss cparasitic C=2f
xwire_wl9 wl9 vss cparasitic C=2f
xwire_wl10 wl10 vss cparasitic C=2f
xwire_wl11 wl11 vss cparasitic C=2f
xwire_wl12 wl12 vss cparasitic C=2f
xwire_wl13 wl13 vss cparasitic C=2f
xwire_wl14 wl14 vss cparasitic C=2f
xwire_wl15 wl15 vss cparasitic C=2f

* COLUMNS
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl_bl dwl_blb vss cell_column

* SENSE STRIP AND CHARGE RETURN
xstrip bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 eq iso oc fg sepb vbl vdd_latch vss sense_strip
xreturn vbl eq sepb vdd_return vss charge_return
.ends kappa_group
