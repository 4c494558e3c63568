preamp: auto-zero loop gain, bias at both ends of the input range, gain, tail current and step response
.param sigoff=0 step=0.2m
.param azon=0 repon=0 dacv=0 rdac=1e18 cbig=1 lbig=1e9 kick=0
.csparam stepv={step}

* supplies, the preamplifier on its own meter
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmeter vdda vdda_pre 0

* tail bias line: 0.5 uA into a copy of the tail device, then the line impedance
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rbn vbn_ref vbn 20k
xcbn vbn 0 cap_cmim w=10u l=10u m=1

* in_sig at vcm, or 0.43 V below it, behind cin
vsig sig_base 0 {vdd-0.25-sigoff}
vstep sig_src sig_base pwl(0 0 1u 0 1.001u {step})
rsig sig_src in_sig 1k
xcin in_sig 0 cap_cmim w=25.8u l=25.8u m=1

* control lines
vaz az_src 0 {azon*vdd}
raz az_src az 1k
vazb azb_src 0 {(1-azon)*vdd}
razb azb_src az_b 1k
ven en_src 0 {vdd}
ren en_src en 1k

xdut in_sig in_dac outp outn az az_b en vbn vdda_pre 0 preamp

* comparator load, as in the comparator subcircuit
xcp cmp_p outp cap_cmim w=3.7u l=3.7u m=1
xcn cmp_n outn cap_cmim w=3.7u l=3.7u m=1
xwp outp 0 cparasitic c=2f
xwn outn 0 cparasitic c=2f
xwcp cmp_p 0 cparasitic c=2f
xwcn cmp_n 0 cparasitic c=2f
vclk clk 0 0
xsa cmp_p cmp_n clk az az_b dec vdda vddd 0 strongarm

* the auto-zero switch is held open and a copy of it closes the loop, so the
* loop can be broken behind the switch with the 1.4 pF dac node still on it
vrn rn_src 0 {repon*vdd}
rrn rn_src rep_n 1k
vrp rp_src 0 {(1-repon)*vdd}
rrp rp_src rep_p 1k
xrp fb rep_p outp vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xrn fb rep_n outp 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcdac fb 0 cap_cmim w=30.5u l=30.5u m=1
lbreak fb in_dac {lbig}
vinj inj_src 0 pwl(0 0 0.1u 0 0.11u {kick}) ac 1
rinj inj_src inj 100
cinj inj in_dac {cbig}

* dac level, connected only where the bench sets in_dac itself
vdac dac_src 0 {dacv}
rdac dac_src in_dac {rdac}

* a 1 Tohm shunt on every node lets the operating points converge with the
* latch inputs and the idle reset divider floating
.option rshunt=1e12

* temperature for the weak-inversion floor of vdsat
btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg

.control
set num_threads=1
set bad = 0

* auto-zero closed at vcm
alterparam azon = 1
reset
op
let dvaz = v(outp) - v(outn)
set dvaz_val = "$&dvaz"
let floor = 4*8.617e-5*v(tk)
set floor_val = "$&floor"
let tail = i(vmeter)*1e6
set tail_val = "$&tail"
let vcm = v(vdda) - 0.25
set vcm_val = "$&vcm"

* both ends of the input range, auto-zero open, in_dac swept to the level
* where outp - outn is back at its auto-zero value, as after a conversion;
* a margin is vds less the larger of the model's vdss and 4 kT/q
set worst_val = 1
set top_val = 0
foreach off 0 0.43
  alterparam azon = 0
  alterparam rdac = 1k
  alterparam sigoff = $off
  reset
  save v(outp) v(outn)
  save @n.xdut.xm1.nsg13_hv_nmos[vds] @n.xdut.xm1.nsg13_hv_nmos[vdss]
  save @n.xdut.xm2.nsg13_hv_nmos[vds] @n.xdut.xm2.nsg13_hv_nmos[vdss]
  save @n.xdut.xm3.nsg13_hv_pmos[vds] @n.xdut.xm3.nsg13_hv_pmos[vdss]
  save @n.xdut.xm4.nsg13_hv_pmos[vds] @n.xdut.xm4.nsg13_hv_pmos[vdss]
  save @n.xdut.xm6.nsg13_hv_nmos[vds] @n.xdut.xm6.nsg13_hv_nmos[vdss]
  let lo = $vcm_val - $off - 0.03
  let hi = $vcm_val - $off + 0.03
  dc vdac $&lo $&hi 0.05m
  let miss = v(outp) - v(outn) - $dvaz_val
  let vbal = -1
  meas dc vbal when miss=0
  if vbal < 0
    echo "no balance found at $off V below vcm"
    set bad = 1
  else
    if $off = 0
      set top_val = "$&vbal"
    end
    let floor = $floor_val
    let m1 = @n.xdut.xm1.nsg13_hv_nmos[vds] - (@n.xdut.xm1.nsg13_hv_nmos[vdss] + floor + abs(@n.xdut.xm1.nsg13_hv_nmos[vdss] - floor))/2
    let m2 = @n.xdut.xm2.nsg13_hv_nmos[vds] - (@n.xdut.xm2.nsg13_hv_nmos[vdss] + floor + abs(@n.xdut.xm2.nsg13_hv_nmos[vdss] - floor))/2
    let m3 = @n.xdut.xm3.nsg13_hv_pmos[vds] - (@n.xdut.xm3.nsg13_hv_pmos[vdss] + floor + abs(@n.xdut.xm3.nsg13_hv_pmos[vdss] - floor))/2
    let m4 = @n.xdut.xm4.nsg13_hv_pmos[vds] - (@n.xdut.xm4.nsg13_hv_pmos[vdss] + floor + abs(@n.xdut.xm4.nsg13_hv_pmos[vdss] - floor))/2
    let m6 = @n.xdut.xm6.nsg13_hv_nmos[vds] - (@n.xdut.xm6.nsg13_hv_nmos[vdss] + floor + abs(@n.xdut.xm6.nsg13_hv_nmos[vdss] - floor))/2
    let a1 = -9
    let a2 = -9
    let a3 = -9
    let a4 = -9
    let a6 = -9
    let margin = vector(5)
    meas dc a1 find m1 at=$&vbal
    meas dc a2 find m2 at=$&vbal
    meas dc a3 find m3 at=$&vbal
    meas dc a4 find m4 at=$&vbal
    meas dc a6 find m6 at=$&vbal
    let margin[0] = a1
    let margin[1] = a2
    let margin[2] = a3
    let margin[3] = a4
    let margin[4] = a6
    echo "margins of M1 M2 M3 M4 M6 at $off V below vcm: $&margin"
    let here = vecmin(margin)
    if here < -8
      echo "margin measurement failed at $off V below vcm"
      set bad = 1
    end
    if here < $worst_val
      set worst_val = "$&here"
    end
  end
end

* loop gain through the copy of the switch
alterparam sigoff = 0
alterparam rdac = 1e18
alterparam repon = 1
reset
ac dec 20 100 1g
let tloop = -v(fb)/v(in_dac)
let tmag = db(tloop)
let tph = 180*cph(tloop)/pi
let gain_db = -1000
let fu = -1
let ph_u = 1000
meas ac gain_db find tmag at=1k
meas ac fu when tmag=0
meas ac ph_u find tph at=fu
if gain_db < -999 or fu < 0 or ph_u > 999
  echo "loop gain measurement failed"
  set bad = 1
end
let pm = 180 + ph_u
let fu_mhz = fu/1e6
set pm_val = "$&pm"
set gain_val = "$&gain_db"
set fu_val = "$&fu_mhz"

* open-loop step on in_sig with the comparator load, in_dac held at the balance
alterparam repon = 0
alterparam rdac = 1k
alterparam dacv = $top_val
alterparam cbig = 1e-12
alterparam lbig = 1e-9
reset
tran 0.5n 3u
let v0 = -1
let v1 = -1
let t63 = -1
meas tran v0 find v(outp) at=0.99u
meas tran v1 find v(outp) at=2.99u
let v63 = v0 + 0.632*(v1 - v0)
meas tran t63 when v(outp)=$&v63 cross=1
if v0 < 0 or v1 < 0 or t63 < 0 or v1 - v0 < stepv
  echo "step response measurement failed"
  set bad = 1
end

let tau = (t63 - 1.0005u)*1e9
let gain_step = (v1 - v0)/stepv
set tau_val = "$&tau"
set step_val = "$&gain_step"

* auto-zero settling from in_dac about 0.4 V low, as after a full-scale conversion,
* on 1.6 pF, to 0.1 LSB
alterparam azon = 1
alterparam rdac = 1e18
alterparam cbig = 0.2p
alterparam kick = -3.6
reset
tran 2n 8u
let vend = -1
let tlast = -1
meas tran vend find v(in_dac) at=7.9u
meas tran vlow find v(in_dac) at=0.2u
let err = abs(v(in_dac) - vend)
meas tran tlast when err=41.5u cross=last
if vend < 0 or tlast < 0 or vend - vlow < 0.3
  echo "auto-zero settling measurement failed"
  set bad = 1
end

if $bad = 0
  let phase_margin_deg = $pm_val
  let gain_db = $gain_val
  let unity_mhz = $fu_val
  let saturation_margin_mv = $worst_val*1000
  let tail_ua = $tail_val
  let tau_ns = $tau_val
  let step_gain = $step_val
  let az_settle_us = (tlast - 0.1u)*1e6
  print phase_margin_deg gain_db unity_mhz saturation_margin_mv tail_ua tau_ns step_gain az_settle_us
end
.endc
.end
