v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in_sig}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=in_dac}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=az}
C {iopin.sym} -400 0 0 0 {name=p6 lab=az_b}
C {iopin.sym} -400 40 0 0 {name=p7 lab=en}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_sig}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vssa}
T {weak inversion for gm and noise, long enough for flicker} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in_dac}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vssa}
T {matches M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=1.5u w=2.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdda}
T {moderate inversion lowers load noise, Vsg keeps M1 saturated at ss} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=1.5u w=2.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vdda}
T {matches M3, L sets gain near 33 dB and tau below 100 ns} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=vdda}
T {clamp, off at balance, holds outp near outn when clipped} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=sw}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=vssa}
T {tail 0.5 uA, copy of the vbn diode, Vdsat fits the low input end} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=sw}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 20 260 2 0 {name=l28 lab=vssa}
T {power-down switch, a few mV in triode} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=az_b}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=in_dac}
C {lab_pin.sym} 320 260 2 0 {name=l32 lab=vdda}
T {auto-zero switch, smallest for charge injection into in_dac} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=in_dac}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=az}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 620 260 2 0 {name=l36 lab=vssa}
T {matches M8 overlap, nearly off at vcm} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 900 290 0 0 {name=l38 lab=vssa}
T {wire load} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1200 290 0 0 {name=l40 lab=vssa}
T {wire load} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1500 290 0 0 {name=l42 lab=vssa}
T {wire load} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l43 lab=in_sig}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=vssa}
T {wire load} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l45 lab=in_dac}
C {lab_pin.sym} 300 550 0 0 {name=l46 lab=vssa}
T {wire load} 240 570 0 0 0.2 0.2 {}
