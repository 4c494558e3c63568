v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {every MIM of the c-ciDAC as 1.53 x 1.53 um units (3.5 fF), for one common-centroid array with a dummy ring} -400 -300 0 0 0.3 0.3 {}
T {high-impedance nodes on the top plates; in_dac on top of every series capacitor} -400 -270 0 0 0.25 0.25 {}
T {every cs capacitor is written as unit instances, so each unit gets its own mismatch draw. The divider, node and dummy capacitors stay one instance with m: hundreds of 55 mOhm unit resistors on one floating node make the solver's rounding act as a leak of about 0.4 nA on in_dac} -400 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.53u l=1.53u m=855 spiceprefix=X}
T {cser_c 3.0 pF, coarse divider near 0.8} 20 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=pt1 lab=in_dac}
C {lab_pin.sym} 0 30 0 0 {name=pb1 lab=xc}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C2 model=cap_cmim w=1.53u l=1.53u m=114 spiceprefix=X}
T {cser_d 400 fF, about 0.28 of xd reaches in_dac} 270 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -30 0 0 {name=pt2 lab=in_dac}
C {lab_pin.sym} 250 30 0 0 {name=pb2 lab=xd}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=1.53u l=1.53u m=114 spiceprefix=X}
T {cser_u 400 fF, as cser_d so pull-up and pull-down steps match} 520 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=pt3 lab=in_dac}
C {lab_pin.sym} 500 30 0 0 {name=pb3 lab=xu}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C4 model=cap_cmim w=1.53u l=1.53u m=57 spiceprefix=X}
T {cout 200 fF, in_dac near 1.4 pF} 770 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 -30 0 0 {name=pt4 lab=in_dac}
C {lab_pin.sym} 750 30 0 0 {name=pb4 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C5 model=cap_cmim w=1.53u l=1.53u m=185 spiceprefix=X}
T {xc node 650 fF, 57 mV a coarse step, under 0.5 V for eight} 1020 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=pt5 lab=xc}
C {lab_pin.sym} 1000 30 0 0 {name=pb5 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=C6 model=cap_cmim w=1.53u l=1.53u m=171 spiceprefix=X}
T {xd node 600 fF, about 1.5 mV a fine LSB} 1270 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 -30 0 0 {name=pt6 lab=xd}
C {lab_pin.sym} 1250 30 0 0 {name=pb6 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C7 model=cap_cmim w=1.53u l=1.53u m=171 spiceprefix=X}
T {xu node, as xd} 1520 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=pt7 lab=xu}
C {lab_pin.sym} 1500 30 0 0 {name=pb7 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=C8[26:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {coarse cs, 112 LSB with its bank at mid code} 1770 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 -30 0 0 {name=pt8 lab=cs_c}
C {lab_pin.sym} 1750 30 0 0 {name=pb8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C9[42:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {pedestal cs, 120 LSB with its bank at mid code} 20 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=pt9 lab=cs_p}
C {lab_pin.sym} 0 230 0 0 {name=pb9 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 250 200 0 0 {name=C10 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 1 LSB} 270 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 170 0 0 {name=pt10 lab=cs_d0}
C {lab_pin.sym} 250 230 0 0 {name=pb10 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C11[1:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 2 LSB} 520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 170 0 0 {name=pt11 lab=cs_d1}
C {lab_pin.sym} 500 230 0 0 {name=pb11 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=C12[3:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 4 LSB} 770 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 170 0 0 {name=pt12 lab=cs_d2}
C {lab_pin.sym} 750 230 0 0 {name=pb12 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C13[7:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 8 LSB} 1020 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=pt13 lab=cs_d3}
C {lab_pin.sym} 1000 230 0 0 {name=pb13 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1250 200 0 0 {name=C14[15:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 16 LSB} 1270 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 170 0 0 {name=pt14 lab=cs_d4}
C {lab_pin.sym} 1250 230 0 0 {name=pb14 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C15[31:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 32 LSB} 1520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 170 0 0 {name=pt15 lab=cs_d5}
C {lab_pin.sym} 1500 230 0 0 {name=pb15 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1750 200 0 0 {name=C16[63:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-down cs, 64 LSB} 1770 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 170 0 0 {name=pt16 lab=cs_d6}
C {lab_pin.sym} 1750 230 0 0 {name=pb16 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C20 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 1 LSB} 20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=pt17 lab=cs_u0}
C {lab_pin.sym} 0 430 0 0 {name=pb17 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 250 400 0 0 {name=C21[1:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 2 LSB} 270 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 370 0 0 {name=pt18 lab=cs_u1}
C {lab_pin.sym} 250 430 0 0 {name=pb18 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C22[3:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 4 LSB} 520 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 370 0 0 {name=pt19 lab=cs_u2}
C {lab_pin.sym} 500 430 0 0 {name=pb19 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=C23[7:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 8 LSB} 770 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 370 0 0 {name=pt20 lab=cs_u3}
C {lab_pin.sym} 750 430 0 0 {name=pb20 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C24[15:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 16 LSB} 1020 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 370 0 0 {name=pt21 lab=cs_u4}
C {lab_pin.sym} 1000 430 0 0 {name=pb21 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1250 400 0 0 {name=C25[31:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 32 LSB} 1270 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 370 0 0 {name=pt22 lab=cs_u5}
C {lab_pin.sym} 1250 430 0 0 {name=pb22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C26[63:0] model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X}
T {fine pull-up cs, 64 LSB} 1520 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 370 0 0 {name=pt23 lab=cs_u6}
C {lab_pin.sym} 1500 430 0 0 {name=pb23 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1750 400 0 0 {name=C30 model=cap_cmim w=1.53u l=1.53u m=96 spiceprefix=X}
T {dummy ring, both plates on vssa} 1770 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 370 0 0 {name=pt24 lab=vssa}
C {lab_pin.sym} 1750 430 0 0 {name=pb24 lab=vssa}
C {iopin.sym} -400 -200 0 0 {name=p_in_dac lab=in_dac}
C {iopin.sym} -400 -180 0 0 {name=p_xc lab=xc}
C {iopin.sym} -400 -160 0 0 {name=p_xd lab=xd}
C {iopin.sym} -400 -140 0 0 {name=p_xu lab=xu}
C {iopin.sym} -400 -120 0 0 {name=p_cs_c lab=cs_c}
C {iopin.sym} -400 -100 0 0 {name=p_cs_p lab=cs_p}
C {iopin.sym} -400 -80 0 0 {name=p_cs_d0 lab=cs_d0}
C {iopin.sym} -400 -60 0 0 {name=p_cs_d1 lab=cs_d1}
C {iopin.sym} -400 -40 0 0 {name=p_cs_d2 lab=cs_d2}
C {iopin.sym} -400 -20 0 0 {name=p_cs_d3 lab=cs_d3}
C {iopin.sym} -400 0 0 0 {name=p_cs_d4 lab=cs_d4}
C {iopin.sym} -400 20 0 0 {name=p_cs_d5 lab=cs_d5}
C {iopin.sym} -400 40 0 0 {name=p_cs_d6 lab=cs_d6}
C {iopin.sym} -400 60 0 0 {name=p_cs_u0 lab=cs_u0}
C {iopin.sym} -400 80 0 0 {name=p_cs_u1 lab=cs_u1}
C {iopin.sym} -400 100 0 0 {name=p_cs_u2 lab=cs_u2}
C {iopin.sym} -400 120 0 0 {name=p_cs_u3 lab=cs_u3}
C {iopin.sym} -400 140 0 0 {name=p_cs_u4 lab=cs_u4}
C {iopin.sym} -400 160 0 0 {name=p_cs_u5 lab=cs_u5}
C {iopin.sym} -400 180 0 0 {name=p_cs_u6 lab=cs_u6}
C {iopin.sym} -400 200 0 0 {name=p_vssa lab=vssa}
