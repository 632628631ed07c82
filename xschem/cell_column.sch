v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CELLS} 0 -220 0 0 0.4 0.4 {}
T {even rows on bl, odd rows on blb} 0 -180 0 0 0.2 0.2 {}
T {hv access device at minimum size: lowest leakage and word-line load, vpp gate lifts a full vdd one} 0 -150 0 0 0.2 0.2 {}
T {cap_cmim 3.4 um square, about 18 fF, plate on vss: keeps a held zero above 60 mV of signal with the 2u drivers and the drawn wiring on the line} 0 -120 0 0 0.2 0.2 {}
T {DUMMIES} 3400 -220 0 0 0.4 0.4 {}
T {a dummy cell of the same size on each line, so the reference line takes the same word-line charge and capacitance} 3400 -180 0 0 0.2 0.2 {}
T {both dummies follow their lines through equalize and compensation, so each holds its line's reference level} 3400 -150 0 0 0.2 0.2 {}
T {WIRE} 3800 -220 0 0 0.4 0.4 {}
T {about 80 um of Metal2 on each line} 3800 -180 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=wl0}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=wl1}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=wl2}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=wl3}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=wl4}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=wl5}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=wl6}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=wl7}
C {ipin.sym} -300 0 0 0 {name=p11 lab=wl8}
C {ipin.sym} -300 20 0 0 {name=p12 lab=wl9}
C {ipin.sym} -300 40 0 0 {name=p13 lab=wl10}
C {ipin.sym} -300 60 0 0 {name=p14 lab=wl11}
C {ipin.sym} -300 80 0 0 {name=p15 lab=wl12}
C {ipin.sym} -300 100 0 0 {name=p16 lab=wl13}
C {ipin.sym} -300 120 0 0 {name=p17 lab=wl14}
C {ipin.sym} -300 140 0 0 {name=p18 lab=wl15}
C {ipin.sym} -300 160 0 0 {name=p19 lab=dwl_bl}
C {ipin.sym} -300 180 0 0 {name=p20 lab=dwl_blb}
C {iopin.sym} -300 200 0 0 {name=p21 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=la0 lab=wl0}
C {lab_pin.sym} 20 -30 0 0 {name=lb0 lab=bl}
C {lab_pin.sym} 20 30 0 0 {name=lc0 lab=s0}
C {lab_pin.sym} 20 0 0 0 {name=ld0 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 100 0 0 {name=CS0 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=le0 lab=s0}
C {lab_pin.sym} 20 130 0 0 {name=lf0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=la1 lab=wl1}
C {lab_pin.sym} 220 -30 0 0 {name=lb1 lab=blb}
C {lab_pin.sym} 220 30 0 0 {name=lc1 lab=s1}
C {lab_pin.sym} 220 0 0 0 {name=ld1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 100 0 0 {name=CS1 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=le1 lab=s1}
C {lab_pin.sym} 220 130 0 0 {name=lf1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MA2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=la2 lab=wl2}
C {lab_pin.sym} 420 -30 0 0 {name=lb2 lab=bl}
C {lab_pin.sym} 420 30 0 0 {name=lc2 lab=s2}
C {lab_pin.sym} 420 0 0 0 {name=ld2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 100 0 0 {name=CS2 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=le2 lab=s2}
C {lab_pin.sym} 420 130 0 0 {name=lf2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MA3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=la3 lab=wl3}
C {lab_pin.sym} 620 -30 0 0 {name=lb3 lab=blb}
C {lab_pin.sym} 620 30 0 0 {name=lc3 lab=s3}
C {lab_pin.sym} 620 0 0 0 {name=ld3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CS3 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=le3 lab=s3}
C {lab_pin.sym} 620 130 0 0 {name=lf3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=la4 lab=wl4}
C {lab_pin.sym} 820 -30 0 0 {name=lb4 lab=bl}
C {lab_pin.sym} 820 30 0 0 {name=lc4 lab=s4}
C {lab_pin.sym} 820 0 0 0 {name=ld4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 100 0 0 {name=CS4 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=le4 lab=s4}
C {lab_pin.sym} 820 130 0 0 {name=lf4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MA5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=la5 lab=wl5}
C {lab_pin.sym} 1020 -30 0 0 {name=lb5 lab=blb}
C {lab_pin.sym} 1020 30 0 0 {name=lc5 lab=s5}
C {lab_pin.sym} 1020 0 0 0 {name=ld5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 100 0 0 {name=CS5 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=le5 lab=s5}
C {lab_pin.sym} 1020 130 0 0 {name=lf5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MA6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=la6 lab=wl6}
C {lab_pin.sym} 1220 -30 0 0 {name=lb6 lab=bl}
C {lab_pin.sym} 1220 30 0 0 {name=lc6 lab=s6}
C {lab_pin.sym} 1220 0 0 0 {name=ld6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 100 0 0 {name=CS6 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=le6 lab=s6}
C {lab_pin.sym} 1220 130 0 0 {name=lf6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MA7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=la7 lab=wl7}
C {lab_pin.sym} 1420 -30 0 0 {name=lb7 lab=blb}
C {lab_pin.sym} 1420 30 0 0 {name=lc7 lab=s7}
C {lab_pin.sym} 1420 0 0 0 {name=ld7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 100 0 0 {name=CS7 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=le7 lab=s7}
C {lab_pin.sym} 1420 130 0 0 {name=lf7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MA8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=la8 lab=wl8}
C {lab_pin.sym} 1620 -30 0 0 {name=lb8 lab=bl}
C {lab_pin.sym} 1620 30 0 0 {name=lc8 lab=s8}
C {lab_pin.sym} 1620 0 0 0 {name=ld8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 100 0 0 {name=CS8 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=le8 lab=s8}
C {lab_pin.sym} 1620 130 0 0 {name=lf8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MA9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=la9 lab=wl9}
C {lab_pin.sym} 1820 -30 0 0 {name=lb9 lab=blb}
C {lab_pin.sym} 1820 30 0 0 {name=lc9 lab=s9}
C {lab_pin.sym} 1820 0 0 0 {name=ld9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 100 0 0 {name=CS9 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=le9 lab=s9}
C {lab_pin.sym} 1820 130 0 0 {name=lf9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MA10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=la10 lab=wl10}
C {lab_pin.sym} 2020 -30 0 0 {name=lb10 lab=bl}
C {lab_pin.sym} 2020 30 0 0 {name=lc10 lab=s10}
C {lab_pin.sym} 2020 0 0 0 {name=ld10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 100 0 0 {name=CS10 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=le10 lab=s10}
C {lab_pin.sym} 2020 130 0 0 {name=lf10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MA11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=la11 lab=wl11}
C {lab_pin.sym} 2220 -30 0 0 {name=lb11 lab=blb}
C {lab_pin.sym} 2220 30 0 0 {name=lc11 lab=s11}
C {lab_pin.sym} 2220 0 0 0 {name=ld11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2220 100 0 0 {name=CS11 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=le11 lab=s11}
C {lab_pin.sym} 2220 130 0 0 {name=lf11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MA12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=la12 lab=wl12}
C {lab_pin.sym} 2420 -30 0 0 {name=lb12 lab=bl}
C {lab_pin.sym} 2420 30 0 0 {name=lc12 lab=s12}
C {lab_pin.sym} 2420 0 0 0 {name=ld12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2420 100 0 0 {name=CS12 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=le12 lab=s12}
C {lab_pin.sym} 2420 130 0 0 {name=lf12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MA13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=la13 lab=wl13}
C {lab_pin.sym} 2620 -30 0 0 {name=lb13 lab=blb}
C {lab_pin.sym} 2620 30 0 0 {name=lc13 lab=s13}
C {lab_pin.sym} 2620 0 0 0 {name=ld13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2620 100 0 0 {name=CS13 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=le13 lab=s13}
C {lab_pin.sym} 2620 130 0 0 {name=lf13 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MA14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=la14 lab=wl14}
C {lab_pin.sym} 2820 -30 0 0 {name=lb14 lab=bl}
C {lab_pin.sym} 2820 30 0 0 {name=lc14 lab=s14}
C {lab_pin.sym} 2820 0 0 0 {name=ld14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2820 100 0 0 {name=CS14 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=le14 lab=s14}
C {lab_pin.sym} 2820 130 0 0 {name=lf14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MA15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=la15 lab=wl15}
C {lab_pin.sym} 3020 -30 0 0 {name=lb15 lab=blb}
C {lab_pin.sym} 3020 30 0 0 {name=lc15 lab=s15}
C {lab_pin.sym} 3020 0 0 0 {name=ld15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3020 100 0 0 {name=CS15 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=le15 lab=s15}
C {lab_pin.sym} 3020 130 0 0 {name=lf15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=MD0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=lg0 lab=dwl_bl}
C {lab_pin.sym} 3420 -30 0 0 {name=lg1 lab=bl}
C {lab_pin.sym} 3420 30 0 0 {name=lg2 lab=sd_bl}
C {lab_pin.sym} 3420 0 0 0 {name=lg3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MD1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=lg4 lab=dwl_blb}
C {lab_pin.sym} 3620 -30 0 0 {name=lg5 lab=blb}
C {lab_pin.sym} 3620 30 0 0 {name=lg6 lab=sd_blb}
C {lab_pin.sym} 3620 0 0 0 {name=lg7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3420 100 0 0 {name=CD0 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=lg8 lab=sd_bl}
C {lab_pin.sym} 3420 130 0 0 {name=lg9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3620 100 0 0 {name=CD1 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 70 0 0 {name=lg10 lab=sd_blb}
C {lab_pin.sym} 3620 130 0 0 {name=lg11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CW0 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=lh0 lab=bl}
C {lab_pin.sym} 3800 30 0 0 {name=lh1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 0 0 0 {name=CW1 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 0 {name=lh2 lab=blb}
C {lab_pin.sym} 3900 30 0 0 {name=lh3 lab=vss}
