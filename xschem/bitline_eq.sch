v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {EQUALIZER} 0 -200 0 0 0.4 0.4 {}
T {minimum hv size: eq has 4 ns to settle, and its gate area loads vpp} 0 -160 0 0 0.2 0.2 {}
T {san and sap are held at vbl too, so drivers and restore pair stay off until compensation} 400 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=eq}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=bl}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=blb}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=san}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=sap}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vbl}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=ME0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=eq}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=bl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=blb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=ME1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=eq}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vbl}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=ME2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=eq}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vbl}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=ME3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=eq}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=san}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vbl}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=ME4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=eq}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=sap}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vbl}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
