v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p0 lab=vbl}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=19.8u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vbl}
T {About 130 kOhm at 27 C in two 19.8 um legs, 4.6 uA at tt. The equalize charge of 16 latches shifts vbl by this source impedance, so it is kept low} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=R2 w=0.5u l=19.8u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l3 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 0 280 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Same as R1 so vbl is vdd/2} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l5 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 500 280 0 0 {name=l6 sig_type=std_logic lab=vss}
T {About 1 pF, holds vbl against the charge of each equalize} 590 210 0 0 0.2 0.2 {}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=eq}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=sepb}
T {CHARGE RETURN} 1000 -200 0 0 0.4 0.4 {}
T {Every equalize takes charge from vbl because san carries more capacitance than sap. C2 is filled from vdd while sepb is low and emptied into vbl while eq is high, so it returns that charge every access} 1000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l7 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 980 0 0 0 {name=l8 sig_type=std_logic lab=sepb}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {Fills C2 from vdd while sep is high} 1090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=M2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l11 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 980 250 0 0 {name=l12 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1020 280 0 0 {name=l13 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1020 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Empties C2 into vbl while eq is high, never on together with M1} 1090 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C2 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l15 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 1500 280 0 0 {name=l16 sig_type=std_logic lab=vss}
T {About 340 fF, sized on the drawn strip with 2u drivers: vbl ends 1 mV above vdd/2 at tt, 10 mV above at ss_cold and 12 mV below at ff_hot after eight reads. 70 fF had served the schematic strip. The san excess and the return both scale with vdd} 1590 210 0 0 0.2 0.2 {}
