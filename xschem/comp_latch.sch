v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DRIVERS} 0 -200 0 0 0.4 0.4 {}
T {long channel: Vt near 0.22 V at tt and 0.33 V at ss_cold leaves headroom under vbl; 2u wide so sense still regenerates at ss_cold with the drawn wiring} 0 -160 0 0 0.2 0.2 {}
T {ISOLATION AND OFFSET SWITCHES} 400 -200 0 0 0.4 0.4 {}
T {minimum hv size: least charge injection and least load on the vpp lines} 400 -160 0 0 0.2 0.2 {}
T {FOOTER} 1200 -200 0 0 0.4 0.4 {}
T {biased to a few uA in compensation, fully on for sense} 1200 -160 0 0 0.2 0.2 {}
T {RESTORE} 1400 -200 0 0 0.4 0.4 {}
T {acts only after the split is decided; twice the minimum length and width halves the threshold difference that it adds after sep, and the same W/L keeps the restore back at vdd before equalize} 1400 -160 0 0 0.2 0.2 {}
T {header wide enough to lift sap within 1 ns} 1800 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=iso}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=oc}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=fg}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=sepb}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=bl}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=blb}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=san}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=sap}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=bl}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=san}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=blb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=san}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MI1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=iso}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=blb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MI2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=iso}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=bl}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=oc}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=bl}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MO2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=oc}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=blb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=fg}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=san}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=blb}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=sap}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=bl}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=bl}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 lab=sap}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=blb}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=sepb}
C {lab_pin.sym} 1820 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=sap}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
