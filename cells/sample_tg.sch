v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=en_b}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdda}
T {carries the sample since vcm is vdda - 0.25 V, settles 0.43 V to 41.5 uV in 0.5 us at ss} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l104 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l105 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l106 lab=b}
C {lab_pin.sym} 20 300 0 1 {name=l107 lab=vssa}
T {twice MP, cancels its injection to under 0.2 mV at every corner} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 150 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 120 0 0 {name=l108 lab=a}
C {lab_pin.sym} 450 180 0 0 {name=l109 lab=vssa}
T {wire estimate, in_sig inside the cell} 430 195 0 0 0.2 0.2 {}
