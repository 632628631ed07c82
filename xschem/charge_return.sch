v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vbl}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=eq}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=sepb}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
T {CHARGE RETURN} 0 -200 0 0 0.4 0.4 {}
T {Every equalize takes charge from vbl because san carries more capacitance than sap. C1 is filled from vdd while sepb is low and emptied into vbl while eq is high, so it returns that charge every access of its own group} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=bucket}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sepb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Fills C1 from vdd while sep is high} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=bucket}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=eq}
C {lab_pin.sym} 20 280 0 0 {name=l7 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Minimum hv size on the group eq line, empties C1 into vbl while eq is high and is never on together with M1} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l9 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 500 280 0 0 {name=l10 sig_type=std_logic lab=vss}
T {About 54 fF for the four latches of one group. A quarter of the 340 fF that served 16 latches (85 fF) lifted vbl by 10 mV an access on the group bench at tt. The san excess and the return both scale with vdd} 590 210 0 0 0.2 0.2 {}
