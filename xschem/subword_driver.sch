v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {SUB-WORD DRIVER} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=row_b}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=fx}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=idle}
C {opin.sym} -300 -140 0 0 {name=p4 lab=wl}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vpp}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=row_b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=fx}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=wl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vpp}
T {passes fx to the local line; twice minimum so wl follows fx within 0.2 ns at ss_cold, no wider because all 16 sit on fx} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=row_b}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=wl}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {holds unselected rows low; also takes wl the last |Vtp| down when fx falls} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=idle}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=wl}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {holds the selected row low in idle groups, where row_b is low and fx too} 890 -40 0 0 0.2 0.2 {}
