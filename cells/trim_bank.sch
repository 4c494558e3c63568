v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {seven binary-weighted hv NMOS capacitors on a ci-cell cs node; a bit at vdda inverts the channel, at vssa leaves overlap and junction only} -400 -300 0 0 0.3 0.3 {}
T {0.3 x 0.5 um unit: about 0.7 fF more when on, 0.27 % a code of the coarse cell; three banks in parallel give the pedestal about 0.4 LSB a code} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0, 1 units} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=pg0 lab=t0}
C {lab_pin.sym} 20 -30 0 0 {name=pd0 lab=cs}
C {lab_pin.sym} 20 30 0 0 {name=ps0 lab=cs}
C {lab_pin.sym} 20 0 0 0 {name=pb0 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bit 1, 2 units} 290 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 230 0 0 0 {name=pg1 lab=t1}
C {lab_pin.sym} 270 -30 0 0 {name=pd1 lab=cs}
C {lab_pin.sym} 270 30 0 0 {name=ps1 lab=cs}
C {lab_pin.sym} 270 0 0 0 {name=pb1 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bit 2, 4 units} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 0 0 0 {name=pg2 lab=t2}
C {lab_pin.sym} 520 -30 0 0 {name=pd2 lab=cs}
C {lab_pin.sym} 520 30 0 0 {name=ps2 lab=cs}
C {lab_pin.sym} 520 0 0 0 {name=pb2 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {bit 3, 8 units} 790 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 0 0 0 {name=pg3 lab=t3}
C {lab_pin.sym} 770 -30 0 0 {name=pd3 lab=cs}
C {lab_pin.sym} 770 30 0 0 {name=ps3 lab=cs}
C {lab_pin.sym} 770 0 0 0 {name=pb3 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M4 l=0.5u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {bit 4, 16 units} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=pg4 lab=t4}
C {lab_pin.sym} 1020 -30 0 0 {name=pd4 lab=cs}
C {lab_pin.sym} 1020 30 0 0 {name=ps4 lab=cs}
C {lab_pin.sym} 1020 0 0 0 {name=pb4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 0 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
T {bit 5, 32 units} 1290 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 0 0 0 {name=pg5 lab=t5}
C {lab_pin.sym} 1270 -30 0 0 {name=pd5 lab=cs}
C {lab_pin.sym} 1270 30 0 0 {name=ps5 lab=cs}
C {lab_pin.sym} 1270 0 0 0 {name=pb5 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
T {bit 6, 64 units} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=pg6 lab=t6}
C {lab_pin.sym} 1520 -30 0 0 {name=pd6 lab=cs}
C {lab_pin.sym} 1520 30 0 0 {name=ps6 lab=cs}
C {lab_pin.sym} 1520 0 0 0 {name=pb6 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
T {wire load of the bank's cs strap} 1920 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -30 0 0 {name=p1 lab=cs}
C {lab_pin.sym} 1900 30 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=cs}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=t0}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=t1}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=t2}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=t3}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=t4}
C {iopin.sym} -400 -80 0 0 {name=p16 lab=t5}
C {iopin.sym} -400 -60 0 0 {name=p17 lab=t6}
C {iopin.sym} -400 -40 0 0 {name=p18 lab=vssa}
