v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p0 lab=vbl}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=19.8u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vbl}
T {About 400 kOhm at 27 C in six 19.8 um legs, 1.5 uA at tt. The charge returns of the groups carry the equalize charge. In idle at 105 C the 16 footers leak about 0.4 uA from vbl through san, which pulls vbl about 50 mV low at ff_hot, so the divider is not made weaker} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=R2 w=0.5u l=19.8u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l3 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 0 280 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Same as R1 so vbl is vdd/2} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l5 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 500 280 0 0 {name=l6 sig_type=std_logic lab=vss}
T {About 1 pF, holds vbl against the charge of each equalize} 590 210 0 0 0.2 0.2 {}
