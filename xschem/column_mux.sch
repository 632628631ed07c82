v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=bl0}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=blb0}
C {iopin.sym} -600 -1120 0 0 {name=p3 lab=bl1}
C {iopin.sym} -600 -1080 0 0 {name=p4 lab=blb1}
C {iopin.sym} -600 -1040 0 0 {name=p5 lab=bl2}
C {iopin.sym} -600 -1000 0 0 {name=p6 lab=blb2}
C {iopin.sym} -600 -960 0 0 {name=p7 lab=bl3}
C {iopin.sym} -600 -920 0 0 {name=p8 lab=blb3}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=csel0}
C {ipin.sym} -600 -840 0 0 {name=p10 lab=csel1}
C {ipin.sym} -600 -800 0 0 {name=p11 lab=csel2}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=csel3}
C {ipin.sym} -600 -720 0 0 {name=p13 lab=write_enable}
C {ipin.sym} -600 -680 0 0 {name=p14 lab=write_data}
C {ipin.sym} -600 -640 0 0 {name=p15 lab=strobe}
C {opin.sym} -600 -600 0 0 {name=p16 lab=data_out}
C {iopin.sym} -600 -560 0 0 {name=p17 lab=vdd}
C {iopin.sym} -600 -520 0 0 {name=p18 lab=vss}
T {COLUMN SELECT COMPLEMENTS} 0 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1200 0 0 {name=MSELN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1200 0 0 {name=l26 sig_type=std_logic lab=csel0}
C {lab_pin.sym} 80 -1230 0 1 {name=l27 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 80 -1170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -1200 0 1 {name=l29 sig_type=std_logic lab=vss}
T {csel complement, loads two 1u pmos pass gates and one nand input} 190 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1200 0 0 {name=MSELP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1200 0 0 {name=l32 sig_type=std_logic lab=csel0}
C {lab_pin.sym} 980 -1170 0 1 {name=l33 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 980 -1230 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1200 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {opens the pmos pass gates about one gate delay after csel} 1090 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1060 0 0 {name=MSELN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1060 0 0 {name=l38 sig_type=std_logic lab=csel1}
C {lab_pin.sym} 80 -1090 0 1 {name=l39 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 80 -1030 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -1060 0 1 {name=l41 sig_type=std_logic lab=vss}
T {as column 0} 190 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1060 0 0 {name=MSELP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1060 0 0 {name=l44 sig_type=std_logic lab=csel1}
C {lab_pin.sym} 980 -1030 0 1 {name=l45 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 980 -1090 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1060 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {as column 0} 1090 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -920 0 0 {name=MSELN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -920 0 0 {name=l50 sig_type=std_logic lab=csel2}
C {lab_pin.sym} 80 -950 0 1 {name=l51 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 80 -890 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -920 0 1 {name=l53 sig_type=std_logic lab=vss}
T {as column 0} 190 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -920 0 0 {name=MSELP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -920 0 0 {name=l56 sig_type=std_logic lab=csel2}
C {lab_pin.sym} 980 -890 0 1 {name=l57 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 980 -950 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -920 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {as column 0} 1090 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -780 0 0 {name=MSELN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -780 0 0 {name=l62 sig_type=std_logic lab=csel3}
C {lab_pin.sym} 80 -810 0 1 {name=l63 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 80 -750 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -780 0 1 {name=l65 sig_type=std_logic lab=vss}
T {as column 0} 190 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -780 0 0 {name=MSELP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -780 0 0 {name=l68 sig_type=std_logic lab=csel3}
C {lab_pin.sym} 980 -750 0 1 {name=l69 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 980 -810 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -780 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {as column 0} 1090 -790 0 0 0.2 0.2 {}
T {PASS GATES} 1800 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1200 0 0 {name=MPASSNT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -1200 0 0 {name=l75 sig_type=std_logic lab=csel0}
C {lab_pin.sym} 1880 -1230 0 1 {name=l76 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 1880 -1170 0 1 {name=l77 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1880 -1200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {kept narrow so the precharged data line dumps its charge slowly into a split pair, still writes in under 0.4 ns at ss_cold} 1990 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -1200 0 0 {name=MPASSPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -1200 0 0 {name=l81 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 2780 -1170 0 1 {name=l82 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 2780 -1230 0 1 {name=l83 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2780 -1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {returns the high data line to vdd on reads and lifts the low bitline on writes, same width as the nmos so the dump stays common mode} 2890 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1060 0 0 {name=MPASSNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -1060 0 0 {name=l87 sig_type=std_logic lab=csel0}
C {lab_pin.sym} 1880 -1090 0 1 {name=l88 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 1880 -1030 0 1 {name=l89 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1880 -1060 0 1 {name=l90 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -1060 0 0 {name=MPASSPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -1060 0 0 {name=l93 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 2780 -1030 0 1 {name=l94 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 2780 -1090 0 1 {name=l95 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2780 -1060 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -920 0 0 {name=MPASSNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -920 0 0 {name=l99 sig_type=std_logic lab=csel1}
C {lab_pin.sym} 1880 -950 0 1 {name=l100 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 1880 -890 0 1 {name=l101 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1880 -920 0 1 {name=l102 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -920 0 0 {name=MPASSPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -920 0 0 {name=l105 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 2780 -890 0 1 {name=l106 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 2780 -950 0 1 {name=l107 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2780 -920 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -780 0 0 {name=MPASSNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -780 0 0 {name=l111 sig_type=std_logic lab=csel1}
C {lab_pin.sym} 1880 -810 0 1 {name=l112 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 1880 -750 0 1 {name=l113 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1880 -780 0 1 {name=l114 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -780 0 0 {name=MPASSPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -780 0 0 {name=l117 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 2780 -750 0 1 {name=l118 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 2780 -810 0 1 {name=l119 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2780 -780 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -640 0 0 {name=MPASSNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -640 0 0 {name=l123 sig_type=std_logic lab=csel2}
C {lab_pin.sym} 1880 -670 0 1 {name=l124 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 1880 -610 0 1 {name=l125 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1880 -640 0 1 {name=l126 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -640 0 0 {name=MPASSPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -640 0 0 {name=l129 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 2780 -610 0 1 {name=l130 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 2780 -670 0 1 {name=l131 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2780 -640 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -500 0 0 {name=MPASSNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -500 0 0 {name=l135 sig_type=std_logic lab=csel2}
C {lab_pin.sym} 1880 -530 0 1 {name=l136 sig_type=std_logic lab=blb2}
C {lab_pin.sym} 1880 -470 0 1 {name=l137 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1880 -500 0 1 {name=l138 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -500 0 0 {name=MPASSPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -500 0 0 {name=l141 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 2780 -470 0 1 {name=l142 sig_type=std_logic lab=blb2}
C {lab_pin.sym} 2780 -530 0 1 {name=l143 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2780 -500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -360 0 0 {name=MPASSNT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -360 0 0 {name=l147 sig_type=std_logic lab=csel3}
C {lab_pin.sym} 1880 -390 0 1 {name=l148 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 1880 -330 0 1 {name=l149 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1880 -360 0 1 {name=l150 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -360 0 0 {name=MPASSPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -360 0 0 {name=l153 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 2780 -330 0 1 {name=l154 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 2780 -390 0 1 {name=l155 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2780 -360 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -220 0 0 {name=MPASSNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -220 0 0 {name=l159 sig_type=std_logic lab=csel3}
C {lab_pin.sym} 1880 -250 0 1 {name=l160 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 1880 -190 0 1 {name=l161 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1880 -220 0 1 {name=l162 sig_type=std_logic lab=vss}
T {as bl0 pass gate} 1990 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -220 0 0 {name=MPASSPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -220 0 0 {name=l165 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 2780 -190 0 1 {name=l166 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 2780 -250 0 1 {name=l167 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2780 -220 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {as bl0 pass gate} 2890 -230 0 0 0.2 0.2 {}
T {SELECT DETECT AND PRECHARGE} 3600 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -1200 0 0 {name=MANYP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -1200 0 0 {name=l172 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 3680 -1170 0 1 {name=l173 sig_type=std_logic lab=selected}
C {lab_pin.sym} 3680 -1230 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -1200 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {csel_b nand gives any-select, rises one gate after a csel so precharge lets go as the pass gates open} 3790 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -1200 0 0 {name=MANYP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -1200 0 0 {name=l178 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 4580 -1170 0 1 {name=l179 sig_type=std_logic lab=selected}
C {lab_pin.sym} 4580 -1230 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -1200 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {as MANYP0} 4690 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -1060 0 0 {name=MANYP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -1060 0 0 {name=l184 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 3680 -1030 0 1 {name=l185 sig_type=std_logic lab=selected}
C {lab_pin.sym} 3680 -1090 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -1060 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {as MANYP0} 3790 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -1060 0 0 {name=MANYP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -1060 0 0 {name=l190 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 4580 -1030 0 1 {name=l191 sig_type=std_logic lab=selected}
C {lab_pin.sym} 4580 -1090 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -1060 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {as MANYP0} 4690 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -920 0 0 {name=MANYN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -920 0 0 {name=l196 sig_type=std_logic lab=csel_b0}
C {lab_pin.sym} 3680 -950 0 1 {name=l197 sig_type=std_logic lab=selected}
C {lab_pin.sym} 3680 -890 0 1 {name=l198 sig_type=std_logic lab=select_stack1}
C {lab_pin.sym} 3680 -920 0 1 {name=l199 sig_type=std_logic lab=vss}
T {four in series, the slow fall only re-arms precharge after csel drops} 3790 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 -920 0 0 {name=MANYN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 -920 0 0 {name=l202 sig_type=std_logic lab=csel_b1}
C {lab_pin.sym} 4580 -950 0 1 {name=l203 sig_type=std_logic lab=select_stack1}
C {lab_pin.sym} 4580 -890 0 1 {name=l204 sig_type=std_logic lab=select_stack2}
C {lab_pin.sym} 4580 -920 0 1 {name=l205 sig_type=std_logic lab=vss}
T {as MANYN0} 4690 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -780 0 0 {name=MANYN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -780 0 0 {name=l208 sig_type=std_logic lab=csel_b2}
C {lab_pin.sym} 3680 -810 0 1 {name=l209 sig_type=std_logic lab=select_stack2}
C {lab_pin.sym} 3680 -750 0 1 {name=l210 sig_type=std_logic lab=select_stack3}
C {lab_pin.sym} 3680 -780 0 1 {name=l211 sig_type=std_logic lab=vss}
T {as MANYN0} 3790 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 -780 0 0 {name=MANYN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 -780 0 0 {name=l214 sig_type=std_logic lab=csel_b3}
C {lab_pin.sym} 4580 -810 0 1 {name=l215 sig_type=std_logic lab=select_stack3}
C {lab_pin.sym} 4580 -750 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -780 0 1 {name=l217 sig_type=std_logic lab=vss}
T {as MANYN0} 4690 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -640 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -640 0 0 {name=l220 sig_type=std_logic lab=selected}
C {lab_pin.sym} 3680 -610 0 1 {name=l221 sig_type=std_logic lab=dl}
C {lab_pin.sym} 3680 -670 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -640 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {refills the data line well inside the gap between accesses, small so it fights little before release} 3790 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -640 0 0 {name=MPREB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -640 0 0 {name=l226 sig_type=std_logic lab=selected}
C {lab_pin.sym} 4580 -610 0 1 {name=l227 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 4580 -670 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -640 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {as MPRE} 4690 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -500 0 0 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -500 0 0 {name=l232 sig_type=std_logic lab=selected}
C {lab_pin.sym} 3680 -470 0 1 {name=l233 sig_type=std_logic lab=dl}
C {lab_pin.sym} 3680 -530 0 1 {name=l234 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 3680 -500 0 1 {name=l235 sig_type=std_logic lab=vdd}
T {levels dl and dlb so both bitlines get the same charge when csel opens} 3790 -510 0 0 0.2 0.2 {}
T {WRITE DRIVER} 5400 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -1200 0 0 {name=MWDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 -1200 0 0 {name=l239 sig_type=std_logic lab=write_data}
C {lab_pin.sym} 5480 -1230 0 1 {name=l240 sig_type=std_logic lab=write_data_b}
C {lab_pin.sym} 5480 -1170 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 -1200 0 1 {name=l242 sig_type=std_logic lab=vss}
T {complement for the write driver gates} 5590 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -1200 0 0 {name=MWDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -1200 0 0 {name=l245 sig_type=std_logic lab=write_data}
C {lab_pin.sym} 6380 -1170 0 1 {name=l246 sig_type=std_logic lab=write_data_b}
C {lab_pin.sym} 6380 -1230 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -1200 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {switches the 2u and 1.5u driver gates in under 100 ps} 6490 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -1060 0 0 {name=MWEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 -1060 0 0 {name=l251 sig_type=std_logic lab=write_enable}
C {lab_pin.sym} 5480 -1090 0 1 {name=l252 sig_type=std_logic lab=write_enable_b}
C {lab_pin.sym} 5480 -1030 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 -1060 0 1 {name=l254 sig_type=std_logic lab=vss}
T {as MWDN} 5590 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -1060 0 0 {name=MWEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -1060 0 0 {name=l257 sig_type=std_logic lab=write_enable}
C {lab_pin.sym} 6380 -1030 0 1 {name=l258 sig_type=std_logic lab=write_enable_b}
C {lab_pin.sym} 6380 -1090 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -1060 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {as MWDP} 6490 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -920 0 0 {name=MDLDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 -920 0 0 {name=l263 sig_type=std_logic lab=write_enable}
C {lab_pin.sym} 5480 -950 0 1 {name=l264 sig_type=std_logic lab=dl}
C {lab_pin.sym} 5480 -890 0 1 {name=l265 sig_type=std_logic lab=dl_sink}
C {lab_pin.sym} 5480 -920 0 1 {name=l266 sig_type=std_logic lab=vss}
T {two in series pull the high bitline through the pass gate against a 1u by 0.13u restore pmos} 5590 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -920 0 0 {name=MDLDATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6340 -920 0 0 {name=l269 sig_type=std_logic lab=write_data_b}
C {lab_pin.sym} 6380 -950 0 1 {name=l270 sig_type=std_logic lab=dl_sink}
C {lab_pin.sym} 6380 -890 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 -920 0 1 {name=l272 sig_type=std_logic lab=vss}
T {as MDLDN} 6490 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -780 0 0 {name=MDLDP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5440 -780 0 0 {name=l275 sig_type=std_logic lab=write_enable_b}
C {lab_pin.sym} 5480 -750 0 1 {name=l276 sig_type=std_logic lab=dl}
C {lab_pin.sym} 5480 -810 0 1 {name=l277 sig_type=std_logic lab=dl_source}
C {lab_pin.sym} 5480 -780 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {two in series lift the other data line against the 1u by 1u latch nmos} 5590 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -780 0 0 {name=MDLDATP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -780 0 0 {name=l281 sig_type=std_logic lab=write_data_b}
C {lab_pin.sym} 6380 -750 0 1 {name=l282 sig_type=std_logic lab=dl_source}
C {lab_pin.sym} 6380 -810 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -780 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {as MDLDP} 6490 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -640 0 0 {name=MDLBDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 -640 0 0 {name=l287 sig_type=std_logic lab=write_enable}
C {lab_pin.sym} 5480 -670 0 1 {name=l288 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 5480 -610 0 1 {name=l289 sig_type=std_logic lab=dlb_sink}
C {lab_pin.sym} 5480 -640 0 1 {name=l290 sig_type=std_logic lab=vss}
T {as MDLDN} 5590 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -640 0 0 {name=MDLBDATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6340 -640 0 0 {name=l293 sig_type=std_logic lab=write_data}
C {lab_pin.sym} 6380 -670 0 1 {name=l294 sig_type=std_logic lab=dlb_sink}
C {lab_pin.sym} 6380 -610 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 -640 0 1 {name=l296 sig_type=std_logic lab=vss}
T {as MDLDN} 6490 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -500 0 0 {name=MDLBDP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5440 -500 0 0 {name=l299 sig_type=std_logic lab=write_enable_b}
C {lab_pin.sym} 5480 -470 0 1 {name=l300 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 5480 -530 0 1 {name=l301 sig_type=std_logic lab=dlb_source}
C {lab_pin.sym} 5480 -500 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {as MDLDP} 5590 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -500 0 0 {name=MDLBDATP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -500 0 0 {name=l305 sig_type=std_logic lab=write_data}
C {lab_pin.sym} 6380 -470 0 1 {name=l306 sig_type=std_logic lab=dlb_source}
C {lab_pin.sym} 6380 -530 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 -500 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {as MDLDP} 6490 -510 0 0 0.2 0.2 {}
T {OUTPUT LATCH} 7200 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7260 -1200 0 0 {name=MSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7240 -1200 0 0 {name=l312 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 7280 -1230 0 1 {name=l313 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 7280 -1170 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 -1200 0 1 {name=l315 sig_type=std_logic lab=vss}
T {strobe complement, loads two latch gates} 7390 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 -1200 0 0 {name=MSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8140 -1200 0 0 {name=l318 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 8180 -1170 0 1 {name=l319 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 8180 -1230 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8180 -1200 0 1 {name=l321 sig_type=std_logic lab=vdd}
T {strobe complement} 8290 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7260 -1060 0 0 {name=MINP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7240 -1060 0 0 {name=l324 sig_type=std_logic lab=dl}
C {lab_pin.sym} 7280 -1030 0 1 {name=l325 sig_type=std_logic lab=sample_source}
C {lab_pin.sym} 7280 -1090 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7280 -1060 0 1 {name=l327 sig_type=std_logic lab=vdd}
T {sample stage, sized with MINNS for a trip point near vdd/2 so a partly split pair reads right} 7390 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 -1060 0 0 {name=MINPS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8140 -1060 0 0 {name=l330 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 8180 -1030 0 1 {name=l331 sig_type=std_logic lab=held}
C {lab_pin.sym} 8180 -1090 0 1 {name=l332 sig_type=std_logic lab=sample_source}
C {lab_pin.sym} 8180 -1060 0 1 {name=l333 sig_type=std_logic lab=vdd}
T {as MINP} 8290 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7260 -920 0 0 {name=MINNS l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7240 -920 0 0 {name=l336 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 7280 -950 0 1 {name=l337 sig_type=std_logic lab=held}
C {lab_pin.sym} 7280 -890 0 1 {name=l338 sig_type=std_logic lab=sample_sink}
C {lab_pin.sym} 7280 -920 0 1 {name=l339 sig_type=std_logic lab=vss}
T {sample stage, see MINP} 7390 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8160 -920 0 0 {name=MINN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8140 -920 0 0 {name=l342 sig_type=std_logic lab=dl}
C {lab_pin.sym} 8180 -950 0 1 {name=l343 sig_type=std_logic lab=sample_sink}
C {lab_pin.sym} 8180 -890 0 1 {name=l344 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8180 -920 0 1 {name=l345 sig_type=std_logic lab=vss}
T {as MINNS} 8290 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7260 -780 0 0 {name=MKPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7240 -780 0 0 {name=l348 sig_type=std_logic lab=data_out}
C {lab_pin.sym} 7280 -750 0 1 {name=l349 sig_type=std_logic lab=keep_source}
C {lab_pin.sym} 7280 -810 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7280 -780 0 1 {name=l351 sig_type=std_logic lab=vdd}
T {keeper only runs while strobe is low, minimum size} 7390 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 -780 0 0 {name=MKPPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8140 -780 0 0 {name=l354 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 8180 -750 0 1 {name=l355 sig_type=std_logic lab=held}
C {lab_pin.sym} 8180 -810 0 1 {name=l356 sig_type=std_logic lab=keep_source}
C {lab_pin.sym} 8180 -780 0 1 {name=l357 sig_type=std_logic lab=vdd}
T {as MKPP} 8290 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7260 -640 0 0 {name=MKPNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7240 -640 0 0 {name=l360 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 7280 -670 0 1 {name=l361 sig_type=std_logic lab=held}
C {lab_pin.sym} 7280 -610 0 1 {name=l362 sig_type=std_logic lab=keep_sink}
C {lab_pin.sym} 7280 -640 0 1 {name=l363 sig_type=std_logic lab=vss}
T {as MKPP} 7390 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8160 -640 0 0 {name=MKPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8140 -640 0 0 {name=l366 sig_type=std_logic lab=data_out}
C {lab_pin.sym} 8180 -670 0 1 {name=l367 sig_type=std_logic lab=keep_sink}
C {lab_pin.sym} 8180 -610 0 1 {name=l368 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8180 -640 0 1 {name=l369 sig_type=std_logic lab=vss}
T {as MKPP} 8290 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7260 -500 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7240 -500 0 0 {name=l372 sig_type=std_logic lab=held}
C {lab_pin.sym} 7280 -530 0 1 {name=l373 sig_type=std_logic lab=data_out}
C {lab_pin.sym} 7280 -470 0 1 {name=l374 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7280 -500 0 1 {name=l375 sig_type=std_logic lab=vss}
T {drives the 10 fF output load and the keeper gates} 7390 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 -500 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8140 -500 0 0 {name=l378 sig_type=std_logic lab=held}
C {lab_pin.sym} 8180 -470 0 1 {name=l379 sig_type=std_logic lab=data_out}
C {lab_pin.sym} 8180 -530 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8180 -500 0 1 {name=l381 sig_type=std_logic lab=vdd}
T {twice the nmos for even edges} 8290 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7260 -360 0 0 {name=MINPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7240 -360 0 0 {name=l391 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 7280 -330 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7280 -390 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7280 -360 0 1 {name=l394 sig_type=std_logic lab=vdd}
T {dummy of MINP, so dlb carries the gate load of dl and both bitlines take the same charge when csel opens} 7390 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8160 -360 0 0 {name=MINNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8140 -360 0 0 {name=l395 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 8180 -390 0 1 {name=l396 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8180 -330 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8180 -360 0 1 {name=l398 sig_type=std_logic lab=vss}
T {dummy of MINN} 8290 -370 0 0 0.2 0.2 {}
T {DATA LINE WIRING} 9000 -1280 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 9060 -1200 0 0 {name=CDL model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 9060 -1230 0 1 {name=l385 sig_type=std_logic lab=dl}
C {lab_pin.sym} 9060 -1170 0 1 {name=l386 sig_type=std_logic lab=vss}
T {estimated data line wire across the four groups, about 60 um of Metal2 at 0.2 fF/um; the column switches add their own junctions} 9190 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9960 -1200 0 0 {name=CDLB model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 9960 -1230 0 1 {name=l389 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 9960 -1170 0 1 {name=l390 sig_type=std_logic lab=vss}
T {as CDL} 10090 -1210 0 0 0.2 0.2 {}
