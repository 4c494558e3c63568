* c-ciDAC: coarse path on xc, pedestal and fine pull-downs on xd, fine pull-ups on xu
* control inputs are vdda-level inject gate outputs; vdda is the headered supply
* xc, xd and xu are brought out for the droop and cidac benches only
.subckt cidac in_dac xc xd xu c_fire_b c_dump_b p_fire_b p_dump_b
+ d_fire_b0 d_fire_b1 d_fire_b2 d_fire_b3 d_fire_b4 d_fire_b5 d_fire_b6
+ d_dump_b0 d_dump_b1 d_dump_b2 d_dump_b3 d_dump_b4 d_dump_b5 d_dump_b6
+ u_fire0 u_fire1 u_fire2 u_fire3 u_fire4 u_fire5 u_fire6
+ u_dump0 u_dump1 u_dump2 u_dump3 u_dump4 u_dump5 u_dump6
+ rst_cs rst_cs_b rst_cd_b rst_u
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vb_pd vb_pu vdda vssa

xarray in_dac xc xd xu cs_c cs_p cs_d0 cs_d1 cs_d2 cs_d3 cs_d4 cs_d5 cs_d6
+ cs_u0 cs_u1 cs_u2 cs_u3 cs_u4 cs_u5 cs_u6 vssa cidac_array

* every cell is instantiated with m and weight equal: m scales its devices, weight its wire loads

* coarse cell; devices scaled with its whole cs node (MIM, bank at mid code and junctions,
* about 52 units) so its charge follows vb_pd and the inject window like a fine cell's
xcoarse xc cs_c c_fire_b c_dump_b rst_cs vb_pd vdda vssa cicell_pd m=52 weight=52
xtrim_c cs_c tc0 tc1 tc2 tc3 tc4 tc5 tc6 vssa trim_bank

* pedestal cell, about 120 LSB, on xd so it tracks the fine LSB; three banks give 0.4 LSB a code,
* and the devices are scaled with the whole cs node (about 119 units)
xpedestal xd cs_p p_fire_b p_dump_b rst_cs vb_pd vdda vssa cicell_pd m=119 weight=119
xtrim_p0 cs_p tp0 tp1 tp2 tp3 tp4 tp5 tp6 vssa trim_bank
xtrim_p1 cs_p tp0 tp1 tp2 tp3 tp4 tp5 tp6 vssa trim_bank
xtrim_p2 cs_p tp0 tp1 tp2 tp3 tp4 tp5 tp6 vssa trim_bank

* fine pull-downs, 1 to 64 LSB
xpd0 xd cs_d0 d_fire_b0 d_dump_b0 rst_cs vb_pd vdda vssa cicell_pd m=1 weight=1
xpd1 xd cs_d1 d_fire_b1 d_dump_b1 rst_cs vb_pd vdda vssa cicell_pd m=2 weight=2
xpd2 xd cs_d2 d_fire_b2 d_dump_b2 rst_cs vb_pd vdda vssa cicell_pd m=4 weight=4
xpd3 xd cs_d3 d_fire_b3 d_dump_b3 rst_cs vb_pd vdda vssa cicell_pd m=8 weight=8
xpd4 xd cs_d4 d_fire_b4 d_dump_b4 rst_cs vb_pd vdda vssa cicell_pd m=16 weight=16
xpd5 xd cs_d5 d_fire_b5 d_dump_b5 rst_cs vb_pd vdda vssa cicell_pd m=32 weight=32
xpd6 xd cs_d6 d_fire_b6 d_dump_b6 rst_cs vb_pd vdda vssa cicell_pd m=64 weight=64

* fine pull-ups, 1 to 64 LSB
xpu0 xu cs_u0 u_fire0 u_dump0 rst_cs_b vb_pu vdda vssa cicell_pu m=1 weight=1
xpu1 xu cs_u1 u_fire1 u_dump1 rst_cs_b vb_pu vdda vssa cicell_pu m=2 weight=2
xpu2 xu cs_u2 u_fire2 u_dump2 rst_cs_b vb_pu vdda vssa cicell_pu m=4 weight=4
xpu3 xu cs_u3 u_fire3 u_dump3 rst_cs_b vb_pu vdda vssa cicell_pu m=8 weight=8
xpu4 xu cs_u4 u_fire4 u_dump4 rst_cs_b vb_pu vdda vssa cicell_pu m=16 weight=16
xpu5 xu cs_u5 u_fire5 u_dump5 rst_cs_b vb_pu vdda vssa cicell_pu m=32 weight=32
xpu6 xu cs_u6 u_fire6 u_dump6 rst_cs_b vb_pu vdda vssa cicell_pu m=64 weight=64

* internal node resets; 2 um long so an open switch leaks little into its node
xrst_c xc rst_cd_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 m=1
xrst_d xd rst_cd_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 m=1
xrst_u xu rst_u vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* wire loads of the array's routing
xw_in in_dac vssa cparasitic c=10f
xw_c xc vssa cparasitic c=15f
xw_d xd vssa cparasitic c=15f
xw_u xu vssa cparasitic c=15f
.ends cidac
