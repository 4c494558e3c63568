v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {the ramp is precharged to vdda while start is low and discharged by a copy of the tail reference while start is high; the window ends when the ramp crosses the first inverter's threshold} -400 -460 0 0 0.25 0.25 {}
T {every node is driven; a window that closed in 2 ns stopped the column transient at its close, so the falling edge is slowed} -400 -430 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=start}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=win}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPRE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges the ramp to vdda in the reset half, 5 ns} -20 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l101 lab=ramp}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=start}
C {lab_pin.sym} 20 -30 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=MSW l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drain-side switch, so the mirror gate on vbn stays still} 430 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -30 0 1 {name=l105 lab=ramp}
C {lab_pin.sym} 430 0 0 0 {name=l106 lab=start}
C {lab_pin.sym} 470 30 0 1 {name=l107 lab=rs}
C {lab_pin.sym} 470 0 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MREF l=2u w=0.72u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 um long as the bias diode; sets the ramp current} 880 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l109 lab=rs}
C {lab_pin.sym} 880 0 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=MS1P l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, so the slow ramp draws little crowbar current} 1330 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 30 0 1 {name=l113 lab=a}
C {lab_pin.sym} 1330 0 0 0 {name=l114 lab=ramp}
C {lab_pin.sym} 1370 -30 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 1370 0 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS1N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, trips near 0.8 V; with MS1P sets the end of the window} -20 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l117 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l118 lab=ramp}
C {lab_pin.sym} 20 330 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 20 300 0 1 {name=l120 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 300 0 0 {name=MS2P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sharpens the first stage's edge} 430 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 330 0 1 {name=l121 lab=a_b}
C {lab_pin.sym} 430 300 0 0 {name=l122 lab=a}
C {lab_pin.sym} 470 270 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 470 300 0 1 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MS2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sharpens the first stage's edge} 880 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l125 lab=a_b}
C {lab_pin.sym} 880 300 0 0 {name=l126 lab=a}
C {lab_pin.sym} 920 330 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 920 300 0 1 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 300 0 0 {name=MNA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand of start and a_b} 1330 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 270 0 1 {name=l129 lab=win_b}
C {lab_pin.sym} 1330 300 0 0 {name=l130 lab=start}
C {lab_pin.sym} 1370 330 0 1 {name=l131 lab=na}
C {lab_pin.sym} 1370 300 0 1 {name=l132 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand of start and a_b} -20 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l133 lab=na}
C {lab_pin.sym} -20 600 0 0 {name=l134 lab=a_b}
C {lab_pin.sym} 20 630 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 600 0 0 {name=MPA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand of start and a_b} 430 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 630 0 1 {name=l137 lab=win_b}
C {lab_pin.sym} 430 600 0 0 {name=l138 lab=start}
C {lab_pin.sym} 470 570 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 470 600 0 1 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand of start and a_b} 880 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 1 {name=l141 lab=win_b}
C {lab_pin.sym} 880 600 0 0 {name=l142 lab=a_b}
C {lab_pin.sym} 920 570 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 920 600 0 1 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 600 0 0 {name=MON l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak on purpose: win falls in about 20 ns, so the 400 cascode gates of a firing turn off gently} 1330 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 570 0 1 {name=l145 lab=win}
C {lab_pin.sym} 1330 600 0 0 {name=l146 lab=win_b}
C {lab_pin.sym} 1370 630 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1370 600 0 1 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the window in about 2 ns into 66 fF of inject gates and wire} -20 945 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 1 {name=l149 lab=win}
C {lab_pin.sym} -20 900 0 0 {name=l150 lab=win_b}
C {lab_pin.sym} 20 870 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l152 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CR model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {timing capacitor, 24 fF of MIM; with the gates and junctions on the ramp about 34 fF} -20 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l153 lab=ramp}
C {lab_pin.sym} 0 1330 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 1300 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
T {wire estimate, part of the timing} 430 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1270 0 0 {name=l155 lab=ramp}
C {lab_pin.sym} 450 1330 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 880 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 0 {name=l157 lab=a}
C {lab_pin.sym} 900 1330 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1350 1300 0 0 {name=CE model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {edge capacitor, about 20 fF: a_b falls in about 1 ns (hand estimate) instead of a fraction of one, for the column transient at the close; 1.1 pJ a conversion} 1330 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 1270 0 0 {name=l159 lab=a_b}
C {lab_pin.sym} 1350 1330 0 0 {name=l160 lab=vssa}
