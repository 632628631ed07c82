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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vpp}
T {Split-input limiter: with in high only a weak path is left for M1 to fight, with in low it is fully on for the b rise} 90 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vpp}
T {Narrow so that its gate adds little to a; sets the out fall delay} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1 l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Pulls b down against M3 and M4 with 1.08 V on its gate (sf_cold); two fingers halve the drain on b} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.7u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vpp}
T {Holds a at vpp while in is high; long so that M2 overrides it until b rises} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M2 l=0.45u w=0.9u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 250 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 280 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Gate at vdd and source on in, so in low pulls a down and in high precharges it; no inverter, no gate charge} 890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 800 530 0 0 {name=l22 sig_type=std_logic lab=a}
T {Smallest MIM the rules allow, about 2 fF. While vdd is off in sits at vss, so C1 keeps a low as vpp rises and M4 pulls b up. In operation a and in move together, so it costs only its (vpp - vdd) step} 890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=0.4u w=1.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=b}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1620 0 0 0 {name=l26 sig_type=std_logic lab=vpp}
T {Smallest that rises in 0.5 ns into 20 fF at fs_hot; its gate charge is most of what the cell takes from vpp, and two fingers halve the drain} 1690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 250 0 0 {name=l28 sig_type=std_logic lab=b}
C {lab_pin.sym} 1620 280 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Fall about as fast as the rise} 1690 210 0 0 0.2 0.2 {}
