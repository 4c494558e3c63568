v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {.param weight=1}
E {}
T {pull-up ci-cell, the mirror of cicell_pd: cs is reset to vdda, then the cascode gate is switched to vb_pu and cs discharges into out until the cascode cuts off at vb_pu + |vth|} -400 -330 0 0 0.3 0.3 {}
T {a weight-k cell is instantiated with m=k weight=k; the devices carry no m of their own, so m scales them, and weight scales the wire loads, which m does not reach} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=0.25u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {cascode, 2 um2 for matching, 8 um long for low DIBL and 0.07 pA off at ff, 70 C} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=g1 lab=g}
C {lab_pin.sym} 20 -30 0 0 {name=t1 lab=cs}
C {lab_pin.sym} 20 30 0 0 {name=b1 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=k1 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=4u w=0.25u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {dummy cascode, dumps the charge to vssa; no matching needed} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=g2 lab=gd}
C {lab_pin.sym} 320 -30 0 0 {name=t2 lab=cs}
C {lab_pin.sym} 320 30 0 0 {name=b2 lab=vssa}
C {lab_pin.sym} 320 0 0 0 {name=k2 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=0.45u w=0.15u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {cs reset to vdda, smallest device: its channel charge lands on cs when it opens} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=g3 lab=rst_b}
C {lab_pin.sym} 620 -30 0 0 {name=t3 lab=vdda}
C {lab_pin.sym} 620 30 0 0 {name=b3 lab=cs}
C {lab_pin.sym} 620 0 0 0 {name=k3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M4 l=0.5u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {gate pass from vb_pu, minimum area} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 250 0 0 {name=g4 lab=fire}
C {lab_pin.sym} 20 220 0 0 {name=t4 lab=vb_pu}
C {lab_pin.sym} 20 280 0 0 {name=b4 lab=g}
C {lab_pin.sym} 20 250 0 0 {name=k4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M6 l=0.5u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {gate pull-up, holds the idle cascode off; minimum area} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 0 {name=g6 lab=fire}
C {lab_pin.sym} 320 220 0 0 {name=t6 lab=vdda}
C {lab_pin.sym} 320 280 0 0 {name=b6 lab=g}
C {lab_pin.sym} 320 250 0 0 {name=k6 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M8 l=0.5u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {dummy gate pass, as M4} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 250 0 0 {name=g8 lab=dump}
C {lab_pin.sym} 620 220 0 0 {name=t8 lab=vb_pu}
C {lab_pin.sym} 620 280 0 0 {name=b8 lab=gd}
C {lab_pin.sym} 620 250 0 0 {name=k8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M10 l=0.5u w=0.3u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {dummy gate pull-up, as M6} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 250 0 0 {name=g10 lab=dump}
C {lab_pin.sym} 920 220 0 0 {name=t10 lab=vdda}
C {lab_pin.sym} 920 280 0 0 {name=b10 lab=gd}
C {lab_pin.sym} 920 250 0 0 {name=k10 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C='0.3f*weight' spiceprefix=X}
T {wire load, cs to its MIM units} 1220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=pp12 lab=cs}
C {lab_pin.sym} 1200 30 0 0 {name=pq12 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=C2 model=cparasitic C='0.2f*weight' spiceprefix=X}
T {wire load, cascode gate} 1220 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 120 0 0 {name=pp13 lab=g}
C {lab_pin.sym} 1200 180 0 0 {name=pq13 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C3 model=cparasitic C='0.2f*weight' spiceprefix=X}
T {wire load, dummy gate} 1220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=pp14 lab=gd}
C {lab_pin.sym} 1200 330 0 0 {name=pq14 lab=vssa}
C {iopin.sym} -400 -200 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -180 0 0 {name=p_cs lab=cs}
C {iopin.sym} -400 -160 0 0 {name=p_fire lab=fire}
C {iopin.sym} -400 -140 0 0 {name=p_dump lab=dump}
C {iopin.sym} -400 -120 0 0 {name=p_rst_b lab=rst_b}
C {iopin.sym} -400 -100 0 0 {name=p_vb_pu lab=vb_pu}
C {iopin.sym} -400 -80 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -60 0 0 {name=p_vssa lab=vssa}
