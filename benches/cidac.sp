cidac bench: unit and binary weights, pedestal, pull-down and pull-up 32, eight coarse steps and the lowest xd at trim codes 0, 64 and 127

.include spice/cidac.spice
.include spice/inject_gate.spice
.param vdd=1.8
* the bias lines, which the cidac command bench sets from the calibration at each corner
.param vb_pd_line=1.045 vb_pu_line={vdd-1.22}
* steps are resolved to 0.05 % of 50 mV, so the tolerances are tighter than the sign-off default
.option reltol=1e-5 vntol=1e-7
.csparam half={vdd/2}

* supplies and bias lines; vdda is stiff, because a 1 Ohm supply node stalls the solver
* (timestep too small) when the window cell trips
vdda vdda_s 0 {vdd}
vmeter vdda_s vdda 0
vpd vb_pd_s 0 {vb_pd_line}
rpd vb_pd_s vb_pd 10k
* the column's own decoupling of the bias lines
xcpd vb_pd 0 cap_cmim w=20u l=20u
vpu vb_pu_s 0 {vb_pu_line}
rpu vb_pu_s vb_pu 10k
xcpu vb_pu 0 cap_cmim w=20u l=20u
vcm vcm 0 {vdd-0.25}

* in_dac held at vcm while the internal nodes reset, then floating; the preamplifier gate is its load
xhold in_dac hold vcm 0 sg13_hv_nmos w=1u l=0.5u
xholdp in_dac hold_b vcm vdda sg13_hv_pmos w=1u l=0.5u
xload 0 in_dac 0 0 sg13_hv_nmos w=2u l=1u

xdac in_dac xc xd xu c_fire_b c_dump_b p_fire_b p_dump_b
+ d_fire_b0 d_fire_b1 d_fire_b2 d_fire_b3 d_fire_b4 d_fire_b5 d_fire_b6
+ d_dump_b0 d_dump_b1 d_dump_b2 d_dump_b3 d_dump_b4 d_dump_b5 d_dump_b6
+ u_fire0 u_fire1 u_fire2 u_fire3 u_fire4 u_fire5 u_fire6
+ u_dump0 u_dump1 u_dump2 u_dump3 u_dump4 u_dump5 u_dump6
+ rst_cs rst_cs_b rst_cd_b rst_u
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vb_pd vb_pu vdda 0 cidac

* inject gates as in the column; a gate's fire output is the pull-up cell's dump and its dump output the pull-up's fire
xg_c inj_c win dn dn_b c_fire_b c_dump_b c_fire c_dump vdda 0 inject_gate
xg_p inj_p win dn dn_b p_fire_b p_dump_b p_fire p_dump vdda 0 inject_gate
xg_0 inj0 win dn dn_b d_fire_b0 d_dump_b0 u_dump0 u_fire0 vdda 0 inject_gate
xg_1 inj1 win dn dn_b d_fire_b1 d_dump_b1 u_dump1 u_fire1 vdda 0 inject_gate
xg_2 inj2 win dn dn_b d_fire_b2 d_dump_b2 u_dump2 u_fire2 vdda 0 inject_gate
xg_3 inj3 win dn dn_b d_fire_b3 d_dump_b3 u_dump3 u_fire3 vdda 0 inject_gate
xg_4 inj4 win dn dn_b d_fire_b4 d_dump_b4 u_dump4 u_fire4 vdda 0 inject_gate
xg_5 inj5 win dn dn_b d_fire_b5 d_dump_b5 u_dump5 u_fire5 vdda 0 inject_gate
xg_6 inj6 win dn dn_b d_fire_b6 d_dump_b6 u_dump6 u_fire6 vdda 0 inject_gate

* the column's inject window, started by rst_cs_b and timed from the preamplifier's bias line
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rbn vbn_ref vbn 20k
xcbn vbn 0 cap_cmim w=10u l=10u m=1
xwin rst_cs_b vbn win vdda 0 inject_window
xw_win win 0 cparasitic c=20f

* controls with 5 ns edges through 2 kOhm, as from a level shifter. Slot n starts at n us, where
* rst_cs opens; inject lines and dn change half a slot earlier, at the sequencer's falling edge.
* slots 3 to 16: pedestal, pull-down 32, pull-up 32, eight coarse steps, fine pull-downs 1 to 32, two units
* 17 and 18: in_dac, xc, xd and xu reset again
* slots 19 to 38 (mid trim code only): four units each way, then each weight 2 to 64 down and up
* 39 and 40: pull-ups 64, 32 and 16 together (calibration lift), then 32, 16 and 8 (antipedestal)
vhold hold_s 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0 17u 0 17.005u {vdd} 18.5u {vdd} 18.505u 0)
rhold hold_s hold 2k
vholdb hold_b_s 0 pwl(0 0 1.5u 0 1.505u {vdd} 17u {vdd} 17.005u 0 18.5u 0 18.505u {vdd})
rholdb hold_b_s hold_b 2k
vrcd rst_cd_b_s 0 pwl(0 0 1u 0 1.005u {vdd} 17u {vdd} 17.005u 0 18u 0 18.005u {vdd})
rrcd rst_cd_b_s rst_cd_b 2k
vru rst_u_s 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 17u 0 17.005u {vdd} 18u {vdd} 18.005u 0)
rru rst_u_s rst_u 2k
vrcs rst_cs_s 0 pulse({vdd} 0 1u 5n 5n 0.495u 1u)
rrcs rst_cs_s rst_cs 2k
vrcsb rst_cs_b_s 0 pulse(0 {vdd} 1u 5n 5n 0.495u 1u)
rrcsb rst_cs_b_s rst_cs_b 2k
vdn dn_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 4.5u {vdd} 4.505u 0 5.5u 0 5.505u {vdd} 17.5u {vdd} 17.505u 0
+ 18.5u 0 18.505u {vdd} 19.5u {vdd} 19.505u 0 20.5u 0 20.505u {vdd} 21.5u {vdd} 21.505u 0
+ 22.5u 0 22.505u {vdd} 23.5u {vdd} 23.505u 0 24.5u 0 24.505u {vdd} 25.5u {vdd} 25.505u 0
+ 26.5u 0 26.505u {vdd} 27.5u {vdd} 27.505u 0 28.5u 0 28.505u {vdd} 29.5u {vdd} 29.505u 0
+ 30.5u 0 30.505u {vdd} 31.5u {vdd} 31.505u 0 32.5u 0 32.505u {vdd} 33.5u {vdd} 33.505u 0
+ 34.5u 0 34.505u {vdd} 35.5u {vdd} 35.505u 0 36.5u 0 36.505u {vdd} 37.5u {vdd} 37.505u 0)
rdn dn_s dn 2k
vdnb dn_b_s 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0 4.5u 0 4.505u {vdd} 5.5u {vdd} 5.505u 0 17.5u 0 17.505u {vdd}
+ 18.5u {vdd} 18.505u 0 19.5u 0 19.505u {vdd} 20.5u {vdd} 20.505u 0 21.5u 0 21.505u {vdd}
+ 22.5u {vdd} 22.505u 0 23.5u 0 23.505u {vdd} 24.5u {vdd} 24.505u 0 25.5u 0 25.505u {vdd}
+ 26.5u {vdd} 26.505u 0 27.5u 0 27.505u {vdd} 28.5u {vdd} 28.505u 0 29.5u 0 29.505u {vdd}
+ 30.5u {vdd} 30.505u 0 31.5u 0 31.505u {vdd} 32.5u {vdd} 32.505u 0 33.5u 0 33.505u {vdd}
+ 34.5u {vdd} 34.505u 0 35.5u 0 35.505u {vdd} 36.5u {vdd} 36.505u 0 37.5u 0 37.505u {vdd})
rdnb dn_b_s dn_b 2k
vinjp inj_p_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 3.5u {vdd} 3.505u 0)
rinjp inj_p_s inj_p 2k
vinjc inj_c_s 0 pwl(0 0 5.5u 0 5.505u {vdd} 13.5u {vdd} 13.505u 0)
rinjc inj_c_s inj_c 2k
vinj0 inj0_s 0 pwl(0 0 13.5u 0 13.505u {vdd} 16.5u {vdd} 16.505u 0 18.5u 0 18.505u {vdd} 26.5u {vdd} 26.505u 0)
rinj0 inj0_s inj0 2k
vinj1 inj1_s 0 pwl(0 0 13.5u 0 13.505u {vdd} 14.5u {vdd} 14.505u 0 26.5u 0 26.505u {vdd} 28.5u {vdd} 28.505u 0)
rinj1 inj1_s inj1 2k
vinj2 inj2_s 0 pwl(0 0 13.5u 0 13.505u {vdd} 14.5u {vdd} 14.505u 0 28.5u 0 28.505u {vdd} 30.5u {vdd} 30.505u 0)
rinj2 inj2_s inj2 2k
vinj3 inj3_s 0 pwl(0 0 13.5u 0 13.505u {vdd} 14.5u {vdd} 14.505u 0 30.5u 0 30.505u {vdd} 32.5u {vdd} 32.505u 0
+ 39.5u 0 39.505u {vdd} 40.5u {vdd} 40.505u 0)
rinj3 inj3_s inj3 2k
vinj4 inj4_s 0 pwl(0 0 13.5u 0 13.505u {vdd} 14.5u {vdd} 14.505u 0 32.5u 0 32.505u {vdd} 34.5u {vdd} 34.505u 0
+ 38.5u 0 38.505u {vdd} 40.5u {vdd} 40.505u 0)
rinj4 inj4_s inj4 2k
vinj5 inj5_s 0 pwl(0 0 3.5u 0 3.505u {vdd} 5.5u {vdd} 5.505u 0 13.5u 0 13.505u {vdd} 14.5u {vdd} 14.505u 0
+ 34.5u 0 34.505u {vdd} 36.5u {vdd} 36.505u 0 38.5u 0 38.505u {vdd} 40.5u {vdd} 40.505u 0)
rinj5 inj5_s inj5 2k
vinj6 inj6_s 0 pwl(0 0 36.5u 0 36.505u {vdd} 39.5u {vdd} 39.505u 0)
rinj6 inj6_s inj6 2k

* trim bits, set by the control loop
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
save v(in_dac) v(xd) v(xc) v(xu) v(vdda_s) v(vb_pd) v(win)
let ped = vector(3)
let coarse = vector(3)
let spread = vector(3)
let pd32 = vector(3)
let pu32 = vector(3)
let xdlow = vector(3)
let xdfloor = vector(3)
let units = vector(2)
let together = vector(2)
let winlen = vector(2)
let pdw = vector(7)
let puw = vector(7)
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

  * the weight slots run at mid code only
  if k eq 1
    tran 2n 41u
  else
    tran 2n 17u
  end

  * v[c] is in_dac at the end of slot c
  let v = vector(41)
  let c = 2
  let last = 16 + 24*(k eq 1)
  while c <= last
    let at = (c + 0.95)*1e-6
    meas tran vin find v(in_dac) at=$&at
    let v[c] = vin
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

  * unit and weight steps of the mid-code run
  if k eq 1
    let units[0] = (v[18] - v[19] + v[20] - v[21] + v[22] - v[23] + v[24] - v[25])/4
    let units[1] = (v[20] - v[19] + v[22] - v[21] + v[24] - v[23] + v[26] - v[25])/4
    let pdw[0] = units[0]
    let puw[0] = units[1]
    let j = 1
    while j < 7
      let pdw[j] = v[24+2*j] - v[25+2*j]
      let puw[j] = v[26+2*j] - v[25+2*j]
      let j = j + 1
    end
    meas tran window trig v(win) val=$&half rise=19 targ v(win) val=$&half fall=19
    let winlen[0] = window
    let together[0] = v[39] - v[38]
    let together[1] = v[40] - v[39]
  end
  let k = k + 1
end

let pd_unit = units[0]
let pu_unit = units[1]
let lsb = mean(units)
let coarse_lsb = coarse[1]/lsb
let coarse_spread_pct = vecmax(spread)
let coarse_trim_low_pct = 100*(coarse[0]/coarse[1] - 1)
let coarse_trim_high_pct = 100*(coarse[2]/coarse[1] - 1)
let pedestal_lsb = ped[1]/lsb
let pedestal_code_lsb = (ped[2] - ped[0])/127/lsb
let pu_pd_error_pct = 100*(pu32[1]/pd32[1] - 1)
let pu_pd_unit_error_pct = 100*(pu_unit/pd_unit - 1)
let xd_swing_mv = 1000*xdlow[2]
let xd_floor_margin_mv = 1000*(xdfloor[2])
let lsb_uv = 1e6*lsb

* weights 2 to 64 in units of their own polarity's unit cell, the unit cells against the LSB
let pd_units = pdw/pd_unit
let pu_units = puw/pu_unit
let pd1_units = pd_unit/lsb
let pd2_units = pd_units[1]
let pd4_units = pd_units[2]
let pd8_units = pd_units[3]
let pd16_units = pd_units[4]
let pd32_units = pd_units[5]
let pd64_units = pd_units[6]
let pu1_units = pu_unit/lsb
let pu2_units = pu_units[1]
let pu4_units = pu_units[2]
let pu8_units = pu_units[3]
let pu16_units = pu_units[4]
let pu32_units = pu_units[5]
let pu64_units = pu_units[6]
let window_ns = 1e9*winlen[0]
let lift112_units = together[0]/pu_unit
let antipedestal56_units = together[1]/pu_unit
print xd_floor_margin_mv lsb_uv coarse_lsb coarse_spread_pct coarse_trim_low_pct coarse_trim_high_pct pedestal_lsb pedestal_code_lsb pu_pd_error_pct pu_pd_unit_error_pct xd_swing_mv
print pd1_units pd2_units pd4_units pd8_units pd16_units pd32_units pd64_units
print pu1_units pu2_units pu4_units pu8_units pu16_units pu32_units pu64_units
print lift112_units antipedestal56_units window_ns
.endc
.end
