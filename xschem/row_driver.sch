v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {GLOBAL ROW LINE DRIVER} 0 -200 0 0 0.4 0.4 {}
T {The row line is active low, so it must sit at vpp while vdd is still down. The shifter's output starts low, and this inverter after it holds every row line high and every local word line low through power-up.} 0 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=select}
C {opin.sym} -300 -180 0 0 {name=p2 lab=row_b}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vpp}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=select}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vpp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=row_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vpp}
T {returns the line of about 20 fF to vpp within 0.5 ns, which starts the local line's fall} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=select}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=row_b}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {selects the row 2 ns before fx rises, so half the PMOS strength is enough} 490 -40 0 0 0.2 0.2 {}
