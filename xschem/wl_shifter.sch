v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=in}
C {opin.sym} -400 -160 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vpp}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Complement inverter, only loads the M4 and M13 gates} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Near minimum, about half of M1 for a balanced inb edge} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 250 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 280 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Pulls a down with 1.08 V on its gate against M12 (sf_cold), first step of the out rise} 590 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=M4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 250 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1020 280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Narrower than M3 because M13 starves the b pull-up while inb is high} 1090 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 480 -300 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 -330 0 0 {name=l19 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 -300 0 0 {name=l20 sig_type=std_logic lab=vpp}
T {Minimum latch load, a only drives M6 and M7} 590 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -30 0 0 {name=l23 sig_type=std_logic lab=sa}
C {lab_pin.sym} 520 0 0 0 {name=l24 sig_type=std_logic lab=vpp}
T {Split-input limiter, in high cuts the current M3 has to fight} 590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 -330 0 0 {name=l27 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1020 -300 0 0 {name=l28 sig_type=std_logic lab=vpp}
T {Wider latch load so b rises fast into the M8 and M9 gates, no wider because its gate loads a} 1090 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M13 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 0 0 0 {name=l32 sig_type=std_logic lab=vpp}
T {Limiter for M6, weak with inb high so M4 flips b with little crowbar} 1090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 500 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Keeper, holds b low while vdd is off so out stays low at power-up} 1090 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 0 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 -30 0 0 {name=l39 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1520 0 0 0 {name=l40 sig_type=std_logic lab=vpp}
T {Pre-driver, about a third of M10 to keep b lightly loaded} 1590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 250 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 280 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Pre-driver pull-down, sets the c fall and so the out rise delay} 1590 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M10 l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=c}
C {lab_pin.sym} 2020 -30 0 0 {name=l47 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 2020 0 0 0 {name=l48 sig_type=std_logic lab=vpp}
T {Sized for the eq line of about 60 fF, the heaviest. Its gate charge was most of what the shifter spent from vpp, and two fingers halve the drain} 2090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 250 0 0 {name=l50 sig_type=std_logic lab=c}
C {lab_pin.sym} 2020 280 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 250 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Fall about as fast as the rise} 2090 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C1 model=cap_cmim w=1.1u l=1.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l53 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 500 530 0 0 {name=l54 sig_type=std_logic lab=a}
T {About 2 fF, lifts a with the vpp ramp so M7 can win before vdd is up, and costs its charge from vpp every cycle} 590 460 0 0 0.2 0.2 {}
