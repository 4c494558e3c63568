cidac bench: pedestal, fine pull-down and pull-up 32, eight coarse steps and the lowest xd at trim codes 0, 64 and 127

.include spice/cidac.spice
.param vdd=1.8
* steps are resolved to 0.05 % of 50 mV, so the tolerances are tighter than the sign-off default
.option reltol=1e-5 vntol=1e-7

* supplies and bias lines through their source impedance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vpd vb_pd_s 0 1.045
rpd vb_pd_s vb_pd 10k
* the column's own decoupling of the bias lines
xcpd vb_pd 0 cap_cmim w=20u l=20u
vpu vb_pu_s 0 {vdd-1.2}
rpu vb_pu_s vb_pu 10k
xcpu vb_pu 0 cap_cmim w=20u l=20u
vcm vcm 0 {vdd-0.25}

* in_dac held at vcm until 1.5 us, then floating; the preamplifier gate is its load
xhold in_dac hold vcm 0 sg13_hv_nmos w=1u l=0.5u
xholdp in_dac hold_b vcm vdda sg13_hv_pmos w=1u l=0.5u
xload 0 in_dac 0 0 sg13_hv_nmos w=2u l=1u

xdac in_dac xc xd xu inj_b_c inj_b_p inj0 inj1 inj2 inj3 inj4 inj5 inj6
+ inj_b0 inj_b1 inj_b2 inj_b3 inj_b4 inj_b5 inj_b6 dn dn_b rst_cs rst_cs_b rst_cd_b rst_u
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vb_pd vb_pu vdda 0 cidac

* controls with 5 ns edges through 2 kOhm, as from a level shifter; the injections start
* 10 ns after the cs reset opens and last 265 ns, as the column's inject window does at tt
vhold hold_s 0 pwl(0 0 0u 0 0.005u {vdd} 1.5u {vdd} 1.505u 0)
rhold hold_s hold 2k
vholdb hold_b_s 0 pwl(0 0 1.5u 0 1.505u {vdd})
rholdb hold_b_s hold_b 2k
vrcd rst_cd_b_s 0 pwl(0 {vdd} 0u {vdd} 0.005u 0 1u 0 1.005u {vdd})
rrcd rst_cd_b_s rst_cd_b 2k
vru rst_u_s 0 pwl(0 0 0u 0 0.005u {vdd} 1u {vdd} 1.005u 0)
rru rst_u_s rst_u 2k
vrcs rst_cs_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rrcs rst_cs_s rst_cs 2k
vrcsb rst_cs_b_s 0 pulse({vdd} 0 0.5u 5n 5n 0.495u 1u)
rrcsb rst_cs_b_s rst_cs_b 2k
vdn dn_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 4.5u {vdd} 4.505u 0 5.5u 0 5.505u {vdd} 17u {vdd} 17.005u 0)
rdn dn_s dn 2k
vdnb dn_b_s 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0 4.5u 0 4.505u {vdd} 5.5u {vdd} 5.505u 0 17u 0 17.005u {vdd})
rdnb dn_b_s dn_b 2k
vinjp inj_b_p_s 0 pwl(0 {vdd} 3.01u {vdd} 3.015u 0 3.275u 0 3.28u {vdd})
rinjp inj_b_p_s inj_b_p 2k
vinjc inj_b_c_s 0 pwl(0 {vdd} 6.01u {vdd} 6.015u 0 6.275u 0 6.28u {vdd} 7.01u {vdd} 7.015u 0 7.275u 0 7.28u {vdd} 8.01u {vdd} 8.015u 0 8.275u 0 8.28u {vdd} 9.01u {vdd} 9.015u 0 9.275u 0 9.28u {vdd} 10.01u {vdd} 10.015u 0 10.275u 0 10.28u {vdd} 11.01u {vdd} 11.015u 0 11.275u 0 11.28u {vdd} 12.01u {vdd} 12.015u 0 12.275u 0 12.28u {vdd} 13.01u {vdd} 13.015u 0 13.275u 0 13.28u {vdd})
rinjc inj_b_c_s inj_b_c 2k
vinj0 inj0_s 0 pwl(0 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0 15.01u 0 15.015u {vdd} 15.275u {vdd} 15.28u 0 16.01u 0 16.015u {vdd} 16.275u {vdd} 16.28u 0)
rinj0 inj0_s inj0 2k
vinjb0 inj_b0_s 0 pwl(0 {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd} 15.01u {vdd} 15.015u 0 15.275u 0 15.28u {vdd} 16.01u {vdd} 16.015u 0 16.275u 0 16.28u {vdd})
rinjb0 inj_b0_s inj_b0 2k
vinj1 inj1_s 0 pwl(0 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0)
rinj1 inj1_s inj1 2k
vinjb1 inj_b1_s 0 pwl(0 {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd})
rinjb1 inj_b1_s inj_b1 2k
vinj2 inj2_s 0 pwl(0 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0)
rinj2 inj2_s inj2 2k
vinjb2 inj_b2_s 0 pwl(0 {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd})
rinjb2 inj_b2_s inj_b2 2k
vinj3 inj3_s 0 pwl(0 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0)
rinj3 inj3_s inj3 2k
vinjb3 inj_b3_s 0 pwl(0 {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd})
rinjb3 inj_b3_s inj_b3 2k
vinj4 inj4_s 0 pwl(0 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0)
rinj4 inj4_s inj4 2k
vinjb4 inj_b4_s 0 pwl(0 {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd})
rinjb4 inj_b4_s inj_b4 2k
vinj5 inj5_s 0 pwl(0 0 4.01u 0 4.015u {vdd} 4.275u {vdd} 4.28u 0 5.01u 0 5.015u {vdd} 5.275u {vdd} 5.28u 0 14.01u 0 14.015u {vdd} 14.275u {vdd} 14.28u 0)
rinj5 inj5_s inj5 2k
vinjb5 inj_b5_s 0 pwl(0 {vdd} 4.01u {vdd} 4.015u 0 4.275u 0 4.28u {vdd} 5.01u {vdd} 5.015u 0 5.275u 0 5.28u {vdd} 14.01u {vdd} 14.015u 0 14.275u 0 14.28u {vdd})
rinjb5 inj_b5_s inj_b5 2k
vinj6 inj6 0 0
vinjb6 inj_b6 0 {vdd}
etc0 tc0 0 vdda_s 0 0
etp0 tp0 0 vdda_s 0 0
etc1 tc1 0 vdda_s 0 0
etp1 tp1 0 vdda_s 0 0
etc2 tc2 0 vdda_s 0 0
etp2 tp2 0 vdda_s 0 0
etc3 tc3 0 vdda_s 0 0
etp3 tp3 0 vdda_s 0 0
etc4 tc4 0 vdda_s 0 0
etp4 tp4 0 vdda_s 0 0
etc5 tc5 0 vdda_s 0 0
etp5 tp5 0 vdda_s 0 0
etc6 tc6 0 vdda_s 0 0
etp6 tp6 0 vdda_s 0 0

.control
set num_threads=1
save v(in_dac) v(xd) v(xc) v(xu) v(vdda_s) v(vb_pd)
let ped = vector(3)
let coarse = vector(3)
let spread = vector(3)
let pd32 = vector(3)
let pu32 = vector(3)
let xdlow = vector(3)
let xdfloor = vector(3)
let k = 0
while k < 3
  let low = 1*(k gt 1)
  let high = 1*(k gt 0)
  alter etc0 gain = $&low
  alter etc1 gain = $&low
  alter etc2 gain = $&low
  alter etc3 gain = $&low
  alter etc4 gain = $&low
  alter etc5 gain = $&low
  alter etc6 gain = $&high
  alter etp0 gain = $&low
  alter etp1 gain = $&low
  alter etp2 gain = $&low
  alter etp3 gain = $&low
  alter etp4 gain = $&low
  alter etp5 gain = $&low
  alter etp6 gain = $&high
  tran 2n 17u
  let at = 2.95e-6
  let v = vector(17)
  let c = 2
  while c < 17
    meas tran vin find v(in_dac) at=$&at
    let v[c] = vin
    let at = at + 1e-6
    let c = c + 1
  end
  let ped[k] = v[2] - v[3]
  let pd32[k] = v[3] - v[4]
  let pu32[k] = v[5] - v[4]
  let steps = vector(8)
  let j = 0
  while j < 8
    let steps[j] = v[5+j] - v[6+j]
    let j = j + 1
  end
  let coarse[k] = mean(steps)
  let spread[k] = 100*vecmax(abs(steps - steps[0]))/steps[0]
  meas tran xdmin min v(xd) from=2u to=17u
  meas tran xdrst find v(xd) at=0.9u
  meas tran vbpd find v(vb_pd) at=0.9u
  let xdlow[k] = xdrst - xdmin
  let xdfloor[k] = xdmin - vbpd
  let k = k + 1
end
let lsb = pd32[1]/32
let coarse_lsb = coarse[1]/lsb
let coarse_spread_pct = vecmax(spread)
let coarse_trim_low_pct = 100*(coarse[0]/coarse[1] - 1)
let coarse_trim_high_pct = 100*(coarse[2]/coarse[1] - 1)
let pedestal_lsb = ped[1]/lsb
let pedestal_code_lsb = (ped[2] - ped[0])/127/lsb
let pu_pd_error_pct = 100*(pu32[1]/pd32[1] - 1)
let xd_swing_mv = 1000*xdlow[2]
let xd_floor_margin_mv = 1000*(xdfloor[2])
let lsb_uv = 1e6*lsb
print xd_floor_margin_mv lsb_uv coarse_lsb coarse_spread_pct coarse_trim_low_pct coarse_trim_high_pct pedestal_lsb pedestal_code_lsb pu_pd_error_pct xd_swing_mv
.endc
.end
