* inject gate of one ci-cell weight: the inject line, the window and dn decoded here, so the
* dn lines see only these gates and each cell receives one fire or one dump edge a firing
* fire_b and dump_b drive the pull-down cell; fire and dump are their inverses, and the
* pull-up cell of the same weight takes dump as its fire and fire as its dump
.subckt inject_gate inj win dn dn_b fire_b dump_b fire dump vdda vssa

* nand of inj, win and dn; the stack is three high, so 1 um to pull the 64-unit cell's gate pair
* (about 60 fF with wiring, an estimate)
xf_n1 fire_b inj f1 vssa sg13_hv_nmos w=1u l=0.45u
xf_n2 f1 win f2 vssa sg13_hv_nmos w=1u l=0.45u
xf_n3 f2 dn vssa vssa sg13_hv_nmos w=1u l=0.45u
xf_p1 fire_b inj vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xf_p2 fire_b win vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xf_p3 fire_b dn vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* nand of inj, win and dn_b
xd_n1 dump_b inj d1 vssa sg13_hv_nmos w=1u l=0.45u
xd_n2 d1 win d2 vssa sg13_hv_nmos w=1u l=0.45u
xd_n3 d2 dn_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xd_p1 dump_b inj vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xd_p2 dump_b win vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xd_p3 dump_b dn_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* true outputs for the pull-up cell
xfi_n fire fire_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xfi_p fire fire_b vdda vdda sg13_hv_pmos w=1u l=0.45u
xdi_n dump dump_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xdi_p dump dump_b vdda vdda sg13_hv_pmos w=1u l=0.45u

* wire loads
xw_fb fire_b vssa cparasitic c=3f
xw_db dump_b vssa cparasitic c=3f
xw_f fire vssa cparasitic c=3f
xw_d dump vssa cparasitic c=3f
.ends inject_gate
