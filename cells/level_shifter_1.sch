v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {level_shifter with its non-inverting output only, for controls whose inverse no cell takes} -400 -380 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vddd}
T {hv on vddd for pA leakage, 5.6 uA at ss 1.08 V} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MIN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l104 lab=in_b}
C {lab_pin.sym} -20 300 0 0 {name=l105 lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l106 lab=vssa}
C {lab_pin.sym} 20 300 0 1 {name=l107 lab=vssa}
T {minimum hv, light load on in} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l108 lab=q_b}
C {lab_pin.sym} 580 300 0 0 {name=l109 lab=in}
C {lab_pin.sym} 620 330 0 1 {name=l110 lab=vssa}
C {lab_pin.sym} 620 300 0 1 {name=l111 lab=vssa}
T {12x MP1 at ss -20 C, vddd 1.08 V, vdda 1.95 V, flips down to vddd 0.8 V} 580 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 300 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 1 {name=l112 lab=q}
C {lab_pin.sym} 1030 300 0 0 {name=l113 lab=in_b}
C {lab_pin.sym} 1070 330 0 1 {name=l114 lab=vssa}
C {lab_pin.sym} 1070 300 0 1 {name=l115 lab=vssa}
T {matches MN1} 1030 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l116 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l117 lab=q}
C {lab_pin.sym} 620 30 0 1 {name=l118 lab=q_b}
C {lab_pin.sym} 620 0 0 1 {name=l119 lab=vdda}
T {long and narrow, 4.3 uA at ss 1.95 V, short crowbar} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l120 lab=vdda}
C {lab_pin.sym} 1030 0 0 0 {name=l121 lab=q_b}
C {lab_pin.sym} 1070 30 0 1 {name=l122 lab=q}
C {lab_pin.sym} 1070 0 0 1 {name=l123 lab=vdda}
T {matches MP1} 1030 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MOP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l125 lab=q_b}
C {lab_pin.sym} 1520 30 0 1 {name=l126 lab=out}
C {lab_pin.sym} 1520 0 0 1 {name=l127 lab=vdda}
T {100 fF, in to out rise 2.9 ns at ss 1.65 V} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MON1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l128 lab=out}
C {lab_pin.sym} 1480 300 0 0 {name=l129 lab=q_b}
C {lab_pin.sym} 1520 330 0 1 {name=l130 lab=vssa}
C {lab_pin.sym} 1520 300 0 1 {name=l131 lab=vssa}
T {half of MOP1, the fall is paced by MP1} 1480 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l140 lab=in_b}
C {lab_pin.sym} 0 630 0 0 {name=l141 lab=vssa}
T {wire estimate, short local net} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l142 lab=q_b}
C {lab_pin.sym} 600 630 0 0 {name=l143 lab=vssa}
T {wire estimate, latch and output gate} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=l144 lab=q}
C {lab_pin.sym} 1050 630 0 0 {name=l145 lab=vssa}
T {wire estimate, latch and output gate} 1030 645 0 0 0.2 0.2 {}
