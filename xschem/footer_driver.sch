v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=bias}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=sense}
C {opin.sym} -400 -120 0 0 {name=p2 lab=fg}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
T {INPUT INVERTERS} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=biasb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=biasb}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 280 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=biasd}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {Drives the kick capacitor C1} 590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l13 sig_type=std_logic lab=biasd}
C {lab_pin.sym} 480 250 0 0 {name=l14 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 520 280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l21 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 980 250 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 280 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l24 sig_type=std_logic lab=vss}
T {FOOTER LINE} 1500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l25 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {Sense pull-up, 10-90 under 0.3 ns at ss_cold into four footer gates and the wire} 1590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l29 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1480 250 0 0 {name=l30 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 1520 280 0 0 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Idle pull-down, on only with bias and sense both low} 1590 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 500 0 0 {name=l34 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1520 530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l37 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1980 250 0 0 {name=l38 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 2020 280 0 0 {name=l39 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2020 250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Opens at sense, so vdd on fg never reaches the replica gate. Closed in idle, so the idle pull-down also empties rep and every access starts from vss} 2090 210 0 0 0.2 0.2 {}
T {REPLICA} 2500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M10 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 2480 0 0 0 {name=l42 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 2520 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Gate switch that also sets the replica current in saturation, about 10 uA at tt and 7 to 12 uA over the corners} 2590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 250 0 0 {name=R1 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 220 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 2500 280 0 0 {name=l46 sig_type=std_logic lab=rep}
T {About 24 kOhm of degeneration} 2590 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=M12 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l47 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2980 250 0 0 {name=l48 sig_type=std_logic lab=rep}
C {lab_pin.sym} 3020 280 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 250 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Replica of the four footers of a group (2u/0.5u each), so each footer carries a quarter of its current} 3090 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 250 0 0 {name=C1 model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 220 0 0 {name=l51 sig_type=std_logic lab=biasd}
C {lab_pin.sym} 3500 280 0 0 {name=l52 sig_type=std_logic lab=rep}
T {Kick sized so the bias edge lifts rep and fg to the bias level at tt with 5 fF of fg wire (settled within 0.31 ns). At the cold corners the level is higher and the kick lands short of it, so the replica current finishes the rise in 1.1 to 1.4 ns} 3590 210 0 0 0.2 0.2 {}
