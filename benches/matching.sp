matching bench: release offset, pedestal, coarse step, pull-up balance and unit step of one mismatch sample

.include spice/cidac.spice
.include spice/comparator.spice
.include spice/inject_gate.spice
.param vdd=1.8 vddd=1.2
* steps are read to 0.05 % of 15 mV, so the tolerances are tighter than the sign-off default
.option reltol=1e-5 vntol=1e-7

* supplies and the typical bias lines, which the calibration keeps within 5 mV at tt
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_s 0 {vdd-0.25}
rcm vcm_s vcm 1k
vpd vb_pd_s 0 1.045
rpd vb_pd_s vb_pd 10k
xcpd vb_pd 0 cap_cmim w=20u l=20u
vpu vb_pu_s 0 {vdd-1.22}
rpu vb_pu_s vb_pu 10k
xcpu vb_pu 0 cap_cmim w=20u l=20u

* pixel at its reset level, column line, coupling and sampling as in the column
vfd fd 0 {vdd-0.2}
xsf vdda fd pix 0 sg13_hv_nmos w=2u l=0.5u
xsel pix vdda col 0 sg13_hv_nmos w=2u l=0.5u
xsource col vbias 0 0 sg13_hv_nmos w=2u l=4u
vbias vbias 0 0.75
xline col 0 cap_cmim w=36.5u l=36.5u
xcin col in_sig cap_cmim w=25.8u l=25.8u
xsample in_sig vcm sample sample_b vdda 0 sample_tg
xw_sig in_sig 0 cparasitic c=20f
xcmp in_sig in_dac dec az az_b vdda clk_cmp vbn vdda vdda vddd 0 comparator_split
vclk_cmp clk_cmp 0 0

xdac in_dac xc xd xu c_fire_b c_dump_b p_fire_b p_dump_b
+ d_fire_b0 d_fire_b1 d_fire_b2 d_fire_b3 d_fire_b4 d_fire_b5 d_fire_b6
+ d_dump_b0 d_dump_b1 d_dump_b2 d_dump_b3 d_dump_b4 d_dump_b5 d_dump_b6
+ u_fire0 u_fire1 u_fire2 u_fire3 u_fire4 u_fire5 u_fire6
+ u_dump0 u_dump1 u_dump2 u_dump3 u_dump4 u_dump5 u_dump6
+ rst_cs rst_cs_b rst_cd_b rst_u
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vb_pd vb_pu vdda 0 cidac
xg_c inj_c win dn dn_b c_fire_b c_dump_b c_fire c_dump vdda 0 inject_gate
xg_p inj_p win dn dn_b p_fire_b p_dump_b p_fire p_dump vdda 0 inject_gate
xg_0 inj0 win dn dn_b d_fire_b0 d_dump_b0 u_dump0 u_fire0 vdda 0 inject_gate
xg_1 inj1 win dn dn_b d_fire_b1 d_dump_b1 u_dump1 u_fire1 vdda 0 inject_gate
xg_2 inj2 win dn dn_b d_fire_b2 d_dump_b2 u_dump2 u_fire2 vdda 0 inject_gate
xg_3 inj3 win dn dn_b d_fire_b3 d_dump_b3 u_dump3 u_fire3 vdda 0 inject_gate
xg_4 inj4 win dn dn_b d_fire_b4 d_dump_b4 u_dump4 u_fire4 vdda 0 inject_gate
xg_5 inj5 win dn dn_b d_fire_b5 d_dump_b5 u_dump5 u_fire5 vdda 0 inject_gate
xg_6 inj6 win dn dn_b d_fire_b6 d_dump_b6 u_dump6 u_fire6 vdda 0 inject_gate

* the column's inject window, timed from the tail reference
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u
rbn vbn_ref vbn 20k
xwin rst_cs_b vbn win vdda 0 inject_window

* trims at mid code
vtc6 tc6 0 {vdd}
vtp6 tp6 0 {vdd}
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0
vtc5 tc5 0 0
vtp0 tp0 0 0
vtp1 tp1 0 0
vtp2 tp2 0 0
vtp3 tp3 0 0
vtp4 tp4 0 0
vtp5 tp5 0 0

* controls with 5 ns edges through 2 kOhm, in the conversion's order: slot n starts at n us,
* where rst_cs opens; inject lines and dn change half a slot earlier
* 2, 3: xu lift; 5: node resets open, 5.5 auto-zero opens, 6 sampling opens
* 8 pedestal, 9 pull-down 32, 10 pull-up 32, 11 coarse step, 12 pull-down 1, 13 pull-up 1
vsample sample_s 0 pwl(0 {vdd} 6u {vdd} 6.005u 0)
rsample sample_s sample 2k
vsampleb sample_b_s 0 pwl(0 0 6u 0 6.005u {vdd})
rsampleb sample_b_s sample_b 2k
vaz az_s 0 pwl(0 {vdd} 5.5u {vdd} 5.505u 0)
raz az_s az 2k
vazb az_b_s 0 pwl(0 0 5.5u 0 5.505u {vdd})
razb az_b_s az_b 2k
vrcd rst_cd_b_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrcd rst_cd_b_s rst_cd_b 2k
vru rst_u_s 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0)
rru rst_u_s rst_u 2k
vrcs rst_cs_s 0 pulse({vdd} 0 1u 5n 5n 0.495u 1u)
rrcs rst_cs_s rst_cs 2k
vrcsb rst_cs_b_s 0 pulse(0 {vdd} 1u 5n 5n 0.495u 1u)
rrcsb rst_cs_b_s rst_cs_b 2k
vdn dn_s 0 pwl(0 0 7.5u 0 7.505u {vdd} 9.5u {vdd} 9.505u 0 10.5u 0 10.505u {vdd} 12.5u {vdd} 12.505u 0)
rdn dn_s dn 2k
vdnb dn_b_s 0 pwl(0 {vdd} 7.5u {vdd} 7.505u 0 9.5u 0 9.505u {vdd} 10.5u {vdd} 10.505u 0 12.5u 0 12.505u {vdd})
rdnb dn_b_s dn_b 2k
vinjp inj_p_s 0 pwl(0 0 7.5u 0 7.505u {vdd} 8.5u {vdd} 8.505u 0)
rinjp inj_p_s inj_p 2k
vinjc inj_c_s 0 pwl(0 0 10.5u 0 10.505u {vdd} 11.5u {vdd} 11.505u 0)
rinjc inj_c_s inj_c 2k
vinj0 inj0_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0 11.5u 0 11.505u {vdd} 13.5u {vdd} 13.505u 0)
rinj0 inj0_s inj0 2k
vinj1 inj1_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rinj1 inj1_s inj1 2k
vinj2 inj2_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rinj2 inj2_s inj2 2k
vinj3 inj3_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rinj3 inj3_s inj3 2k
vinj4 inj4_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rinj4 inj4_s inj4 2k
vinj5 inj5_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0 8.5u 0 8.505u {vdd} 10.5u {vdd} 10.505u 0)
rinj5 inj5_s inj5 2k
vinj6 inj6_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rinj6 inj6_s inj6 2k

.control
set num_threads=1
option klu
save v(in_dac) v(in_sig)
tran 2n 13.95u
meas tran dac_before find v(in_dac) at=4.95u
meas tran sig_before find v(in_sig) at=4.95u
meas tran dac_after find v(in_dac) at=6.95u
meas tran sig_after find v(in_sig) at=6.95u
meas tran v7 find v(in_dac) at=7.95u
meas tran v8 find v(in_dac) at=8.95u
meas tran v9 find v(in_dac) at=9.95u
meas tran v10 find v(in_dac) at=10.95u
meas tran v11 find v(in_dac) at=11.95u
meas tran v12 find v(in_dac) at=12.95u
meas tran v13 find v(in_dac) at=13.95u
let pd32 = v8 - v9
let pu32 = v10 - v9
let lsb = (pd32 + pu32)/64
* the threshold shift that the switches leave when auto-zero and sampling open, in LSB;
* the preamplifier's own offset is stored and cancels
let offset_lsb = ((dac_before - sig_before) - (dac_after - sig_after))/lsb
let pedestal_lsb = (v7 - v8)/lsb
let coarse_lsb = (v10 - v11)/lsb
let pu_pd_error_pct = 100*(pu32/pd32 - 1)
let unit_pd_lsb = (v11 - v12)/lsb
let unit_pu_lsb = (v13 - v12)/lsb
print offset_lsb pedestal_lsb coarse_lsb pu_pd_error_pct unit_pd_lsb unit_pu_lsb
.endc
.end
