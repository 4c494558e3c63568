v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=clk_cmp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=az}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=az_b}
C {iopin.sym} -400 0 0 0 {name=p6 lab=dec}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vddd}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tl}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vssa}
T {small input pair keeps kickback on the floating inputs low} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vssa}
T {matches M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tl}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_cmp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vssa}
T {strobe tail, resolves in a few ns at ss} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=lp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ln}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vssa}
T {regeneration} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ln}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=lp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=vssa}
T {matches M4} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ln}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=lp}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=vdda}
T {regeneration} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=lp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=ln}
C {lab_pin.sym} 20 260 2 0 {name=l28 lab=vdda}
T {matches M6} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=clk_cmp}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=lp}
C {lab_pin.sym} 320 260 2 0 {name=l32 lab=vdda}
T {reset, settles in the 500 ns low half} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=clk_cmp}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=ln}
C {lab_pin.sym} 620 260 2 0 {name=l36 lab=vdda}
T {reset} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=clk_cmp}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 920 260 2 0 {name=l40 lab=vdda}
T {reset of the pair drains, no memory} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=clk_cmp}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 1220 260 2 0 {name=l44 lab=vdda}
T {reset of the pair drains} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=rst}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=az_b}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 1520 260 2 0 {name=l48 lab=vdda}
T {input reset, smallest for injection} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=inp}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=az}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=rst}
C {lab_pin.sym} 20 520 2 0 {name=l52 lab=vssa}
T {input reset, NMOS half} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=rst}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=az_b}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 320 520 2 0 {name=l56 lab=vdda}
T {matches M12} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=inn}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=az}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=rst}
C {lab_pin.sym} 620 520 2 0 {name=l60 lab=vssa}
T {matches M13} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=M16 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=rst}
C {lab_pin.sym} 920 520 2 0 {name=l64 lab=vdda}
T {reset level divider, long for under 0.1 uA} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M17 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=rst}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=rk}
C {lab_pin.sym} 1220 520 2 0 {name=l68 lab=vssa}
T {reset level divider, level near 0.85 to 1.0 V} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=rk}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=az}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1520 520 2 0 {name=l72 lab=vssa}
T {divider draws only while az is high} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=lp}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=sp}
C {lab_pin.sym} 20 780 2 0 {name=l76 lab=vdda}
T {buffer, equal load on lp and ln} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=sp}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=lp}
C {lab_pin.sym} 320 810 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 320 780 2 0 {name=l80 lab=vssa}
T {buffer} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=ln}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=sn}
C {lab_pin.sym} 620 780 2 0 {name=l84 lab=vdda}
T {matches M19} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=ln}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 920 780 2 0 {name=l88 lab=vssa}
T {matches M20} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=sp}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=r1}
C {lab_pin.sym} 1220 780 2 0 {name=l92 lab=vdda}
T {nor set-reset latch, minimum} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 780 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l93 lab=r1}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1520 810 0 1 {name=l95 lab=q}
C {lab_pin.sym} 1520 780 2 0 {name=l96 lab=vdda}
T {nor latch} 1440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=q}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=sp}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=qs}
C {lab_pin.sym} 20 1040 2 0 {name=l100 lab=vssa}
T {nor latch} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l101 lab=q}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 320 1070 0 1 {name=l103 lab=qs}
C {lab_pin.sym} 320 1040 2 0 {name=l104 lab=vssa}
T {nor latch} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=sn}
C {lab_pin.sym} 620 1070 0 1 {name=l107 lab=r2}
C {lab_pin.sym} 620 1040 2 0 {name=l108 lab=vdda}
T {nor latch} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l109 lab=r2}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=q}
C {lab_pin.sym} 920 1070 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 920 1040 2 0 {name=l112 lab=vdda}
T {nor latch} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=sn}
C {lab_pin.sym} 1220 1070 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1220 1040 2 0 {name=l116 lab=vssa}
T {nor latch} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1520 1070 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 1520 1040 2 0 {name=l120 lab=vssa}
T {nor latch} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=M33 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l140 lab=vdda}
C {lab_pin.sym} 1780 1040 0 0 {name=l141 lab=az_b}
C {lab_pin.sym} 1820 1070 0 1 {name=l142 lab=q}
C {lab_pin.sym} 1820 1040 2 0 {name=l143 lab=vdda}
T {sets q while az_b is low, in auto-zero and in power-down, where both az lines fall with the headered rail; a latch left at its balance point drew 12 uA} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l144 lab=qs}
C {lab_pin.sym} 2080 1040 0 0 {name=l145 lab=az_b}
C {lab_pin.sym} 2120 1070 0 1 {name=l146 lab=vssa}
C {lab_pin.sym} 2120 1040 2 0 {name=l147 lab=vssa}
T {cuts the pull-down of q while az_b is low, so M33 sets the latch instead of fighting it; twice the NOR devices so the latch keeps its speed} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=vddd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=dec}
C {lab_pin.sym} 20 1300 2 0 {name=l124 lab=vddd}
T {hv buffer on vddd, gate takes vdda, 2 ns into 10 fF at 1.08 V} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l125 lab=dec}
C {lab_pin.sym} 280 1300 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 320 1330 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 320 1300 2 0 {name=l128 lab=vssa}
T {hv buffer pull-down} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l129 lab=inp}
C {lab_pin.sym} 600 1330 0 0 {name=l130 lab=vssa}
T {wire load} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l131 lab=inn}
C {lab_pin.sym} 900 1330 0 0 {name=l132 lab=vssa}
T {wire load} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l133 lab=lp}
C {lab_pin.sym} 1200 1330 0 0 {name=l134 lab=vssa}
T {wire load} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l135 lab=ln}
C {lab_pin.sym} 1500 1330 0 0 {name=l136 lab=vssa}
T {wire load} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 0 1590 0 0 {name=l138 lab=vssa}
T {wire load} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1560 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l139 lab=dec}
C {lab_pin.sym} 300 1590 0 0 {name=l140 lab=vssa}
T {wire load} 240 1610 0 0 0.2 0.2 {}
