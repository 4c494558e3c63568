window: inject window length, energy and its end against the strobe in preamplifier taus
.include spice/inject_gate.spice
.param step=0.2m azon=0 dacv=0 rdac=1e18 clkon=0
.csparam stepv={step}
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam supply={vdd}

* supplies; the window and the preamplifier each on a meter
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmeter vdda vdda_win 0
vmeter_pre vdda vdda_pre 0

* tail bias line, shared by the preamplifier and the window
ibn vdda vbn_ref 0.5u
xmbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rbn vbn_ref vbn 20k
xcbn vbn 0 cap_cmim w=10u l=10u m=1

* cs reset from the sequencer: on in the clock-low half, off from each rising edge
* at 1, 2 and 3 us; clkon = 0 holds it on
vrst rst_src 0 pulse({vddd} {vddd*(1-clkon)} 1u 1n 1n 499n 1u)
rrst rst_src rst_a 1k
xbuf l_rst_cs rst_a vddd 0 sg13g2_buf_1
xls l_rst_cs rst_cs start vddd vdda 0 level_shifter
* pull-down cell resets on rst_cs, pull-up cell resets on start
xw_rst rst_cs 0 cap_cmim w=8.1u l=8.1u m=1
xw_start start 0 cparasitic c=50f

xdut start vbn win vdda_win 0 inject_window

* nine inject gates and 20 fF of wire on win; the 64-unit weight fires, with the
* gate pair of its cell on fire_b
xg_c 0 win vdda 0 c_fb c_db c_f c_d vdda 0 inject_gate
xg_p 0 win vdda 0 p_fb p_db p_f p_d vdda 0 inject_gate
xg_0 0 win vdda 0 fb0 db0 f0 d0 vdda 0 inject_gate
xg_1 0 win vdda 0 fb1 db1 f1 d1 vdda 0 inject_gate
xg_2 0 win vdda 0 fb2 db2 f2 d2 vdda 0 inject_gate
xg_3 0 win vdda 0 fb3 db3 f3 d3 vdda 0 inject_gate
xg_4 0 win vdda 0 fb4 db4 f4 d4 vdda 0 inject_gate
xg_5 0 win vdda 0 fb5 db5 f5 d5 vdda 0 inject_gate
xg_6 vdda win vdda 0 fb6 db6 f6 d6 vdda 0 inject_gate
xw_cell6 fb6 0 cparasitic c=60f
xw_win win 0 cparasitic c=20f

* preamplifier as in the noise bench: in_sig at vcm behind cin
vsig sig_base 0 {vdd-0.25}
vstep sig_src sig_base pwl(0 0 1u 0 1.001u {step})
rsig sig_src in_sig 1k
xcin in_sig 0 cap_cmim w=25.8u l=25.8u m=1

vaz az_src 0 {azon*vdd}
raz az_src az 1k
vazb azb_src 0 {(1-azon)*vdd}
razb azb_src az_b 1k
ven en_src 0 {vdd}
ren en_src en 1k

xpre in_sig in_dac outp outn az az_b en vbn vdda_pre 0 preamp

* dac node, 1.4 pF, held at the balance through 1 Mohm
xcdac in_dac 0 cap_cmim w=30.5u l=30.5u m=1
vdac dac_src 0 {dacv}
rdac dac_src in_dac {rdac}

* comparator load, as in the comparator subcircuit
xcp cmp_p outp cap_cmim w=3.7u l=3.7u m=1
xcn cmp_n outn cap_cmim w=3.7u l=3.7u m=1
xwp outp 0 cparasitic c=2f
xwn outn 0 cparasitic c=2f
xwcp cmp_p 0 cparasitic c=2f
xwcn cmp_n 0 cparasitic c=2f
vclk clk 0 0
xsa cmp_p cmp_n clk az az_b dec vdda vddd 0 strongarm

* a 1 Tohm shunt on every node lets the operating points converge with the
* latch inputs and the idle reset divider floating
.option rshunt=1e12

.control
set num_threads=1
set bad = 0

* auto-zero closed at vcm
alterparam azon = 1
reset
op
let dvaz = v(outp) - v(outn)
set dvaz_val = "$&dvaz"
let vcm = v(vdda) - 0.25
set vcm_val = "$&vcm"

* auto-zero open, in_dac where outp - outn is back at its auto-zero value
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

* step response with the dac node held and the window idle, for tau
alterparam dacv = $bal_val
alterparam rdac = 1meg
reset
save v(outp)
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
set tau_val = "$&tau"

* three injecting cycles; the third window is measured, and its energy over the
* whole clock period from just before its rising edge
alterparam step = 0
alterparam clkon = 1
reset
save start win vbn i(vmeter)
tran 0.2n 4u
let t_on = -1
let t_off = -1
let t_start = -1
let t_rise = -1
let t_fall = -1
let charge = -1
let win_low = -1
let vbn_hi = -1
let vbn_lo = -1
let vbn_0 = -1
meas tran t_start when v(start)=$&vh rise=3
meas tran t_on when v(win)=$&vh rise=3
meas tran t_off when v(win)=$&vh fall=3
meas tran t_rise trig v(win) val=$&v10 rise=3 targ v(win) val=$&v90 rise=3
meas tran t_fall trig v(win) val=$&v90 fall=3 targ v(win) val=$&v10 fall=3
meas tran charge integ i(vmeter) from=2.99u to=3.99u
meas tran win_low max v(win) from=3.55u to=3.99u
meas tran vbn_0 find v(vbn) at=2.99u
meas tran vbn_hi max v(vbn) from=2.99u to=3.99u
meas tran vbn_lo min v(vbn) from=2.99u to=3.99u
if t_start < 2.9u or t_on < t_start or t_off < t_on or t_off > 3.5u or t_rise < 0 or t_fall < 0 or charge < 0 or vbn_0 < 0 or vbn_lo < 0
  echo "window measurement failed"
  set bad = 1
end
if win_low > 0.1*supply
  echo "win is not low while start is low: $&win_low V"
  set bad = 1
end

if $bad = 0
  let window_ns = (t_off - t_on)*1e9
  let window_energy_pj = charge*supply*1e12
  let window_strobe_tau = (3u + 500n - t_off)/$tau_val
  let tau_ns = $tau_val*1e9
  let win_edge_ns = max(t_rise, t_fall)*1e9
  let vbn_kick_mv = max(vbn_hi - vbn_0, vbn_0 - vbn_lo)*1e3
  print window_ns window_energy_pj window_strobe_tau tau_ns win_edge_ns vbn_kick_mv
end
.endc
.end
