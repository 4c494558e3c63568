droop bench: reset level held on the DAC node for 40 us with every ci-cell idle, at the reset level and after a full-scale walk

.include spice/cidac.spice
.include spice/comparator.spice
.param vdd=1.8 vddd=1.2

* supplies and bias lines through their source impedance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd 0 {vddd}
vpd vb_pd_s 0 1.045
rpd vb_pd_s vb_pd 10k
xdpd vb_pd 0 cap_cmim w=20u l=20u
vpu vb_pu_s 0 {vdd-1.22}
rpu vb_pu_s vb_pu 10k
xdpu vb_pu 0 cap_cmim w=20u l=20u
vcm vcm_s 0 {vdd-0.25}
rcm vcm_s vcm 1k
vbn vbn_s 0 0.62
rbn vbn_s vbn 10k

* column line held still; cin, sampling switch, comparator and DAC as in the column
vcol col 0 0.9
xcin col in_sig cap_cmim w=25.8u l=25.8u
xsample in_sig vcm sample sample_b vdda 0 sample_tg
xcmp in_sig in_dac dec az az_b en 0 vbn vdda vddd 0 comparator
xdac in_dac xc xd xu c_fire_b vdda p_fire_b vdda
+ vdda vdda vdda vdda vdda vdda vdda
+ d_dump_b0 d_dump_b1 d_dump_b2 d_dump_b3 d_dump_b4 d_dump_b5 d_dump_b6
+ u_fire0 u_fire1 u_fire2 u_fire3 u_fire4 u_fire5 u_fire6
+ 0 0 0 0 0 0 0
+ rst_cs rst_cs_b rst_cd_b rst_u
+ 0 0 0 0 0 0 vdda 0 0 0 0 0 0 vdda vb_pd vb_pu vdda 0 cidac

* a second DAC and comparator with every node held by a source, whose currents are the leakage of each node
vh_in in_dac_h 0 {vdd-0.25}
vh_c xc_h 0 {vdd-0.3}
vh_d xd_h 0 {vdd-0.3}
vh_u xu_h 0 0.3
xcmp_h vcm in_dac_h dec_h az az_b en 0 vbn vdda vddd 0 comparator
xdac_h in_dac_h xc_h xd_h xu_h vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ vdda 0 vdda 0
+ 0 0 0 0 0 0 vdda 0 0 0 0 0 0 vdda vb_pd vb_pu vdda 0 cidac

* controls with 5 ns edges through 2 kOhm, as from a level shifter or an inject gate
* resets and auto-zero until 5 us, xu lifted by two pull-up firings at 2 and 3 us while the fine
* pull-downs dump; the full-scale walk (gain 1) fires the pedestal at 8 us and eight coarse steps
* from 9 us, with the cs nodes reset between firings. Every other cell line stays idle (fire_b and
* dump_b high, fire and dump low).
vsample sample_s 0 pwl(0 {vdd} 5.5u {vdd} 5.505u 0)
rsample sample_s sample 2k
vsampleb sample_b_s 0 pwl(0 0 5.5u 0 5.505u {vdd})
rsampleb sample_b_s sample_b 2k
vaz az_s 0 pwl(0 {vdd} 4.5u {vdd} 4.505u 0)
raz az_s az 2k
vazb az_b_s 0 pwl(0 0 4.5u 0 4.505u {vdd})
razb az_b_s az_b 2k
ven en 0 {vdd}
vrcd rst_cd_b_s 0 pwl(0 0 4u 0 4.005u {vdd})
rrcd rst_cd_b_s rst_cd_b 2k
vru rst_u_s 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0)
rru rst_u_s rst_u 2k
vrcs rst_cs_s 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 2.5u 0 2.505u {vdd} 3u {vdd} 3.005u 0 3.5u 0
+ 3.505u {vdd} 8u {vdd} 8.005u 0 8.5u 0 8.505u {vdd} 9u {vdd} 9.005u 0 9.5u 0 9.505u {vdd} 10u {vdd}
+ 10.005u 0 10.5u 0 10.505u {vdd} 11u {vdd} 11.005u 0 11.5u 0 11.505u {vdd} 12u {vdd} 12.005u 0
+ 12.5u 0 12.505u {vdd} 13u {vdd} 13.005u 0 13.5u 0 13.505u {vdd} 14u {vdd} 14.005u 0 14.5u 0
+ 14.505u {vdd} 15u {vdd} 15.005u 0 15.5u 0 15.505u {vdd} 16u {vdd} 16.005u 0 16.5u 0 16.505u {vdd})
rrcs rst_cs_s rst_cs 2k
vrcsb rst_cs_b_s 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 3u 0 3.005u {vdd} 3.5u {vdd}
+ 3.505u 0 8u 0 8.005u {vdd} 8.5u {vdd} 8.505u 0 9u 0 9.005u {vdd} 9.5u {vdd} 9.505u 0 10u 0
+ 10.005u {vdd} 10.5u {vdd} 10.505u 0 11u 0 11.005u {vdd} 11.5u {vdd} 11.505u 0 12u 0 12.005u {vdd}
+ 12.5u {vdd} 12.505u 0 13u 0 13.005u {vdd} 13.5u {vdd} 13.505u 0 14u 0 14.005u {vdd} 14.5u {vdd}
+ 14.505u 0 15u 0 15.005u {vdd} 15.5u {vdd} 15.505u 0 16u 0 16.005u {vdd} 16.5u {vdd} 16.505u 0)
rrcsb rst_cs_b_s rst_cs_b 2k
vlift lift 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0)
vwalkp walkp 0 pwl(0 0 8u 0 8.005u {vdd} 8.5u {vdd} 8.505u 0)
vwalkc walkc 0 pwl(0 0 9u 0 9.005u {vdd} 9.5u {vdd} 9.505u 0 10u 0 10.005u {vdd} 10.5u {vdd} 10.505u 0
+ 11u 0 11.005u {vdd} 11.5u {vdd} 11.505u 0 12u 0 12.005u {vdd} 12.5u {vdd} 12.505u 0
+ 13u 0 13.005u {vdd} 13.5u {vdd} 13.505u 0 14u 0 14.005u {vdd} 14.5u {vdd} 14.505u 0
+ 15u 0 15.005u {vdd} 15.5u {vdd} 15.505u 0 16u 0 16.005u {vdd} 16.5u {vdd} 16.505u 0)
einjp p_fire_b_s vdda_s walkp 0 -1
rinjp p_fire_b_s p_fire_b 2k
einjc c_fire_b_s vdda_s walkc 0 -1
rinjc c_fire_b_s c_fire_b 2k
rfire0 lift u_fire0 2k
edump0 d_dump_b0_s vdda_s lift 0 -1
rdump0 d_dump_b0_s d_dump_b0 2k
rfire1 lift u_fire1 2k
edump1 d_dump_b1_s vdda_s lift 0 -1
rdump1 d_dump_b1_s d_dump_b1 2k
rfire2 lift u_fire2 2k
edump2 d_dump_b2_s vdda_s lift 0 -1
rdump2 d_dump_b2_s d_dump_b2 2k
rfire3 lift u_fire3 2k
edump3 d_dump_b3_s vdda_s lift 0 -1
rdump3 d_dump_b3_s d_dump_b3 2k
rfire4 lift u_fire4 2k
edump4 d_dump_b4_s vdda_s lift 0 -1
rdump4 d_dump_b4_s d_dump_b4 2k
rfire5 lift u_fire5 2k
edump5 d_dump_b5_s vdda_s lift 0 -1
rdump5 d_dump_b5_s d_dump_b5 2k
rfire6 lift u_fire6 2k
edump6 d_dump_b6_s vdda_s lift 0 -1
rdump6 d_dump_b6_s d_dump_b6 2k

.control
set num_threads=1
save v(in_dac) v(in_sig) v(xc) v(xd) v(xu) i(vh_in) i(vh_c) i(vh_d) i(vh_u)
let droop = vector(2)
let sigdroop = vector(2)
let k = 0
while k < 2
  let gain = -k
  alter einjp gain = $&gain
  alter einjc gain = $&gain
  tran 5n 58u
  meas tran hold_start find v(in_dac) at=18u
  meas tran hold_end find v(in_dac) at=58u
  meas tran sig_start find v(in_sig) at=18u
  meas tran sig_end find v(in_sig) at=58u
  meas tran xu_low min v(xu) from=18u to=58u
  let droop[k] = abs(hold_end - hold_start)
  let sigdroop[k] = abs(sig_end - sig_start)
  let k = k + 1
end
meas tran leak_in find i(vh_in) at=58u
meas tran leak_c find i(vh_c) at=58u
meas tran leak_d find i(vh_d) at=58u
meas tran leak_u find i(vh_u) at=58u
let droop_uv = 1e6*vecmax(droop)
let droop_reset_uv = 1e6*droop[0]
let droop_full_scale_uv = 1e6*droop[1]
let in_sig_droop_uv = 1e6*vecmax(sigdroop)
let leak_in_dac_pa = 1e12*leak_in
let leak_xc_pa = 1e12*leak_c
let leak_xd_pa = 1e12*leak_d
let leak_xu_pa = 1e12*leak_u
let xu_low_mv = 1000*xu_low
print droop_uv droop_reset_uv droop_full_scale_uv in_sig_droop_uv leak_in_dac_pa leak_xc_pa leak_xd_pa leak_xu_pa xu_low_mv
.endc
.end
