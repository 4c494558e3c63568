noise: input-referred temporal noise of the column front end, an estimate
* This is an estimate. ngspice has no periodic noise, so the clocked front end
* is added up from parts: the preamplifier .noise integrated to 1/(4 tau) of
* its own step response, the kT/C left on in_sig by sample_tg, the auto-zero
* sample on in_dac and the reset sample on the latch inputs. The auto-zero
* sample is (sid1 + sid2 + sid3 + sid4)/(4 gm1 C) from the device noise at the
* auto-zero operating point, n(1 + k) kT/C in weak inversion, with C = 1 pF,
* the least the dac node has when auto-zero opens. All parts are referred to
* the column line through alpha = 0.85. Quantization and the pixel are left out.
.param step=0.2m azon=0 dacv=0 rdac=1e18 sigac=1 pac=0 nac=0
.param alpha=0.85 cdac_az=1p
.csparam stepv={step}
.csparam alphav={alpha}
.csparam cazv={cdac_az}

* supplies, the preamplifier on its own meter
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmeter vdda vdda_pre 0

* tail bias line
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rbn vbn_ref vbn 20k noisy=0
xcbn vbn 0 cap_cmim w=10u l=10u m=1

* in_sig at vcm behind cin; the noise source of the analysis
vsig sig_base 0 {vdd-0.25} ac {sigac}
vstep sig_src sig_base pwl(0 0 1u 0 1.001u {step})
rsig sig_src in_sig 1k noisy=0
xcin in_sig 0 cap_cmim w=25.8u l=25.8u m=1

* control lines
vaz az_src 0 {azon*vdd}
raz az_src az 1k noisy=0
vazb azb_src 0 {(1-azon)*vdd}
razb azb_src az_b 1k noisy=0
ven en_src 0 {vdd}
ren en_src en 1k noisy=0

xdut in_sig in_dac outp outn az az_b en vbn vdda_pre 0 preamp

* dac node, 1.4 pF, held at the balance through 1 Mohm
xcdac in_dac 0 cap_cmim w=30.5u l=30.5u m=1
vdac dac_src 0 {dacv}
rdac dac_src in_dac {rdac} noisy=0

* comparator load, as in the comparator subcircuit
xcp cmp_p outp cap_cmim w=3.7u l=3.7u m=1
xcn cmp_n outn cap_cmim w=3.7u l=3.7u m=1
xwp outp 0 cparasitic c=2f
xwn outn 0 cparasitic c=2f
xwcp cmp_p 0 cparasitic c=2f
xwcn cmp_n 0 cparasitic c=2f
vclk clk 0 0
xsa cmp_p cmp_n clk az az_b dec vdda vddd 0 strongarm

* probes for capacitance: a copy of cin, and a current into each latch input
vprobe cprobe 0 0 ac 1
xcprobe cprobe 0 cap_cmim w=25.8u l=25.8u m=1
iprobe_p 0 cmp_p 0 ac {pac}
iprobe_n 0 cmp_n 0 ac {nac}

* a 1 Tohm shunt on every node lets the operating points converge with the
* latch inputs and the idle reset divider floating
.option rshunt=1e12

btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg noisy=0

.control
set num_threads=1
set bad = 0

* auto-zero closed at vcm: balance and device noise of the sampling loop
alterparam azon = 1
reset
op
let dvaz = v(outp) - v(outn)
set dvaz_val = "$&dvaz"
let vcm = v(vdda) - 0.25
set vcm_val = "$&vcm"
let kt = 1.380649e-23*v(tk)
set kt_val = "$&kt"
let sid = @n.xdut.xm1.nsg13_hv_nmos[sid] + @n.xdut.xm2.nsg13_hv_nmos[sid] + @n.xdut.xm3.nsg13_hv_pmos[sid] + @n.xdut.xm4.nsg13_hv_pmos[sid]
let gm1 = @n.xdut.xm1.nsg13_hv_nmos[gm]
let vaz2 = sid/(4*gm1*cazv)
let az_factor = vaz2*cazv/kt
set vaz2_val = "$&vaz2"
set azf_val = "$&az_factor"

* auto-zero open, in_dac at the level where outp - outn is back at its
* auto-zero value
alterparam azon = 0
alterparam rdac = 1k
reset
let lo = $vcm_val - 0.03
let hi = $vcm_val + 0.03
dc vdac $&lo $&hi 0.05m
let miss = v(outp) - v(outn) - $dvaz_val
let vbal = -1
meas dc vbal when miss=0
if vbal < 0
  echo "no balance found"
  set bad = 1
end
set bal_val = "$&vbal"

* step response with the dac node held, for tau
alterparam dacv = $bal_val
alterparam rdac = 1meg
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
let tau = t63 - 1.0005u
let fhi = 1/(4*tau)
set tau_val = "$&tau"
set fhi_val = "$&fhi"

* capacitance of cin and of the latch input nodes at 100 MHz
alterparam sigac = 0
alterparam pac = 1
reset
ac lin 1 100meg 100meg
let cin = abs(i(vprobe))/(2*pi*100meg)
set cin_val = "$&cin"
let cp = 1/(2*pi*100meg*abs(v(cmp_p)))
set cp_val = "$&cp"
alterparam pac = 0
alterparam nac = 1
reset
ac lin 1 100meg 100meg
let cn = 1/(2*pi*100meg*abs(v(cmp_n)))
set cn_val = "$&cn"
alterparam nac = 0
alterparam sigac = 1
reset

* preamplifier noise at the latch input, referred to in_sig
noise v(cmp_p,cmp_n) vsig dec 20 1k $fhi_val 1
let pre = inoise_total
let sw = onoise_total_n.xdut.xm7.nsg13_hv_nmos_idid
if sw >= 0
  echo "power-down switch output noise $&sw V, not negative"
else
  echo "power-down switch reads negative or undefined noise"
  set bad = 1
end
set pre_val = "$&pre"
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain_val = "$&gain"
if gain < 5 or gain > 500 or $cin_val < 0.5p or $cin_val > 2p or $cp_val < 2f or $cp_val > 100f or $cn_val < 2f or $cn_val > 100f
  echo "gain or probed capacitance out of range: $&gain $cin_val $cp_val $cn_val"
  set bad = 1
end

if $bad = 0
  let preamp_noise_uv = $pre_val/alphav*1e6
  let insig_ktc_uv = sqrt($kt_val*alphav/$cin_val)/alphav*1e6
  let az_sample_uv = sqrt($vaz2_val)/alphav*1e6
  let latch_reset_uv = sqrt($kt_val/$cp_val + $kt_val/$cn_val)/$gain_val/alphav*1e6
  let input_noise_uv = sqrt(preamp_noise_uv^2 + insig_ktc_uv^2 + az_sample_uv^2 + latch_reset_uv^2)
  let tau_ns = $tau_val*1e9
  let bandwidth_mhz = $fhi_val/1e6
  let az_noise_factor = $azf_val
  print input_noise_uv preamp_noise_uv insig_ktc_uv az_sample_uv latch_reset_uv tau_ns bandwidth_mhz az_noise_factor
end
.endc
.end
