comparator: trip point against the auto-zero balance, recovery from a large residue, latch energy
.include spice/comparator.spice
.param lsb=415u vcm_drop=0.25 tedge=2n
.param ramp=1 offset=0 steps=0
.param span=4 tramp=80u
.param cinj=199.2f cdac=1198.4f scale={lsb*(cinj+cdac)/cinj}
.csparam lsbv={lsb}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* tail bias line: 0.5 uA into a copy of the tail device, then the line impedance;
* the diode node is decoupled as well, because without it the ff run stopped with
* a timestep too small at vbn_ref on a strobe near the trip point
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xcbr vbn_ref 0 cap_cmim w=10u l=10u m=1
rbn vbn_ref vbn 20k
xcbn vbn 0 cap_cmim w=10u l=10u m=1

* strobe from cycle 6 on, high in the clock-low half
vclk clk_src 0 pulse(0 {vdd} 6.5u {tedge} {tedge} {500n-tedge} 1u)
rclk clk_src clk_cmp 1k

* auto-zero opens early in cycle 5
vaz az_src 0 pwl(0 {vdd} 5.05u {vdd} {5.05u+tedge} 0)
raz az_src az 1k
vazb azb_src 0 pwl(0 0 5.05u 0 {5.05u+tedge} {vdd})
razb azb_src az_b 1k
ven en_src 0 {vdd}
ren en_src en 1k

* input at vcm, then either slow ramps across the balance or a fixed offset
vsig sig_base 0 {vdd-vcm_drop}
vramp sig_src sig_base pwl(0 0 6u 0 7u {ramp*span*lsb} {7u+tramp} {-ramp*span*lsb} {7u+2*tramp} {ramp*span*lsb})
voff sig_in sig_src pwl(0 0 6u 0 {6u+tedge} {offset})
rsig sig_in in_sig 10k
xcin in_sig 0 cap_cmim w=25.8u l=25.8u m=1

* dac node floating on 1.4 pF of capacitors, stepped through 0.2 pF of them:
* +100, +0.3, -0.3, +0.3, -0.3 LSB, then the same after -100 LSB, then both
* again with the first fine step on the other side, each first fine decision
* two cycles after the large residue
* each step moves evenly through the inject window, from the rising clock edge
* over the window length that the window bench reads at the corner's own
* temperature, and vdd tells the corner; an even spread delivers the charge
* later than the ci-cells do
.param wlen={vdd < 1.7 ? 180n : vdd > 1.9 ? 199n : 188n}
vdacd dacd_src 0 pwl(0 {vdd/2}
+ 8u {vdd/2+steps*scale*0} {8u+wlen} {vdd/2+steps*scale*100}
+ 9u {vdd/2+steps*scale*100} {9u+wlen} {vdd/2+steps*scale*0.3}
+ 11u {vdd/2+steps*scale*0.3} {11u+wlen} {vdd/2+steps*scale*-0.3}
+ 12u {vdd/2+steps*scale*-0.3} {12u+wlen} {vdd/2+steps*scale*0.3}
+ 13u {vdd/2+steps*scale*0.3} {13u+wlen} {vdd/2+steps*scale*-0.3}
+ 14u {vdd/2+steps*scale*-0.3} {14u+wlen} {vdd/2+steps*scale*-100}
+ 15u {vdd/2+steps*scale*-100} {15u+wlen} {vdd/2+steps*scale*0.3}
+ 17u {vdd/2+steps*scale*0.3} {17u+wlen} {vdd/2+steps*scale*-0.3}
+ 18u {vdd/2+steps*scale*-0.3} {18u+wlen} {vdd/2+steps*scale*0.3}
+ 19u {vdd/2+steps*scale*0.3} {19u+wlen} {vdd/2+steps*scale*-0.3}
+ 20u {vdd/2+steps*scale*-0.3} {20u+wlen} {vdd/2+steps*scale*100}
+ 21u {vdd/2+steps*scale*100} {21u+wlen} {vdd/2+steps*scale*-0.3}
+ 23u {vdd/2+steps*scale*-0.3} {23u+wlen} {vdd/2+steps*scale*0.3}
+ 24u {vdd/2+steps*scale*0.3} {24u+wlen} {vdd/2+steps*scale*-0.3}
+ 25u {vdd/2+steps*scale*-0.3} {25u+wlen} {vdd/2+steps*scale*0.3}
+ 26u {vdd/2+steps*scale*0.3} {26u+wlen} {vdd/2+steps*scale*-100}
+ 27u {vdd/2+steps*scale*-100} {27u+wlen} {vdd/2+steps*scale*-0.3}
+ 29u {vdd/2+steps*scale*-0.3} {29u+wlen} {vdd/2+steps*scale*0.3}
+ 30u {vdd/2+steps*scale*0.3} {30u+wlen} {vdd/2+steps*scale*-0.3}
+ 31u {vdd/2+steps*scale*-0.3} {31u+wlen} {vdd/2+steps*scale*0.3})
rdacd dacd_src dac_drive 1k
xcinj dac_drive in_dac cap_cmim w=11.5u l=11.5u m=1
xcdac in_dac 0 cap_cmim w=28.2u l=28.2u m=1

xcmp in_sig in_dac dec az az_b en clk_cmp vbn vdda vddd 0 comparator
* sequencer input and wire
xdecload dec 0 cparasitic c=5f

.control
set num_threads=1
set bad = 0

* ramps of 0.1 LSB a cycle, 4 LSB either side of the balance, down then up
save v(in_sig) v(in_dac) v(dec) v(vdda) v(vddd) i(vdda) i(vddd)
tran 1n 168u
let vbal = -1
let vlogic = -1
let vsupply = -1
meas tran vbal find v(in_sig) at=4.9u
meas tran vlogic find v(vddd) at=1u
meas tran vsupply find v(vdda) at=1u
if vbal < 0 or vlogic < 0 or vsupply < 0
  set bad = 1
end

* one decision a cycle, read back in the next clock-high half
let nflip = 0
let trip = vector(2)
let gapdac = vector(2)
let unclear = 0
let prev = -1
let k = 0
while k < 160
  let ts = 7.5u + k*1u
  let tr = ts + 0.75u
  let vs = -1
  let vd = -1
  let dv = -1
  meas tran vs find v(in_sig) at=$&ts
  meas tran vd find v(in_dac) at=$&ts
  meas tran dv find v(dec) at=$&tr
  if vs < 0 or vd < 0 or dv < -0.5
    set bad = 1
  end
  let bit = 0
  if dv > 0.8*vlogic
    let bit = 1
  else
    if dv > 0.2*vlogic
      let unclear = unclear + 1
    end
  end
  if prev >= 0
    if bit ne prev
      if nflip < 2
        let trip[nflip] = (vs + vprev)/2
        let gapdac[nflip] = (vd + dprev)/2 - (vs + vprev)/2
      end
      let nflip = nflip + 1
    end
  end
  let prev = bit
  let vprev = vs
  let dprev = vd
  let k = k + 1
end
if nflip ne 2
  echo "dec did not flip exactly once in each ramp: $&nflip flips"
  set bad = 1
end
if unclear > 0
  echo "dec between logic levels at $&unclear reads"
  set bad = 1
end

* latch energy: supply charge over 150 cycles less the idle draw late in a reset half
let ia0 = 1
let id0 = 1
let qa = 1
let qd = 1
meas tran ia0 avg i(vdda) from=20.2u to=20.45u
meas tran id0 avg i(vddd) from=20.2u to=20.45u
meas tran qa integ i(vdda) from=10u to=160u
meas tran qd integ i(vddd) from=10u to=160u
if ia0 > 0 or id0 > 0 or qa > 0 or qd > 0
  set bad = 1
end
let estrobe = -(vsupply*(qa - ia0*150u) + vlogic*(qd - id0*150u))/150

if $bad = 0
  let trip_lsb = abs(trip - vbal)/lsbv
  let trip_error_lsb = vecmax(trip_lsb)
  let latch_energy_fj = estrobe*1e15
  print trip_error_lsb latch_energy_fj
  let threshold = mean(gapdac)
  let offset_now = mean(trip) - vbal
  set offset_val = "$&offset_now"
  set threshold_val = "$&threshold"
  set logic_val = "$&vlogic"

  * recovery: input held at the trip level, dac stepped through its capacitor
  alterparam ramp = 0
  alterparam steps = 1
  alterparam offset = $offset_val
  reset
  save v(in_sig) v(in_dac) v(dec)
  tran 1n 33u
  compose jt values 8.5u 10.5u 11.5u 12.5u 13.5u 14.5u 16.5u 17.5u 18.5u 19.5u 20.5u 22.5u 23.5u 24.5u 25.5u 26.5u 28.5u 29.5u 30.5u 31.5u
  compose je values 1 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1
  compose jmag values 100 0.3 0.3 0.3 0.3 100 0.3 0.3 0.3 0.3 100 0.3 0.3 0.3 0.3 100 0.3 0.3 0.3 0.3
  let wrong = 0
  let closest = 1
  let k = 0
  while k < 20
    let ts = jt[k] - 5n
    let tr = jt[k] + 0.75u
    let vs = -1
    let vd = -1
    let dv = -1
    meas tran vs find v(in_sig) at=$&ts
    meas tran vd find v(in_dac) at=$&ts
    meas tran dv find v(dec) at=$&tr
    if vs < 0 or vd < 0 or dv < -0.5
      set bad = 1
    end
    let margin = (vd - vs - $threshold_val)/415u
    let target = (2*je[k] - 1)*jmag[k]
    if abs(margin - target) > 0.1*abs(target) + 0.05
      echo "decision $&k was set up at $&margin LSB instead of $&target"
      set bad = 1
    end
    if abs(target) < 1 and abs(margin) < closest
      let closest = abs(margin)
    end
    let bit = 0
    if dv > 0.5*$logic_val
      let bit = 1
    end
    if bit ne je[k] or abs(dv - 0.5*$logic_val) < 0.3*$logic_val
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  if $bad = 0
    let recovery_errors = wrong
    let recovery_margin_lsb = closest
    print recovery_errors recovery_margin_lsb
  end
end
.endc
.end
