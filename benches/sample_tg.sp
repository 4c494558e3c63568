sample_tg: settling, charge injection and off leakage of the sampling switch
.param vdd=1.8 vddd=1.2

* supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vddd}

* vcm line through its source impedance, 2 pF of line and decoupling
vvcm vcm_src 0 {vdd-0.25}
rvcm vcm_src vcm 1k
xvcm_line vcm 0 cap_cmim w=36.5u l=36.5u m=1

* column line behind the pixel source follower, 2 pF, 0.5 V drop while the switch is open
vcol col_src 0 pwl(0 1.0 1.7u 1.0 1.8u 0.5)
rcol col_src col 10k
xcol_line col 0 cap_cmim w=36.5u l=36.5u m=1

* in_sig: cin of 1 pF, preamplifier gate and wiring, about 0.18 pF together
xcin in_sig col cap_cmim w=25.8u l=25.8u m=1
xgate 0 in_sig 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xwire in_sig 0 cparasitic C=80f

* switch under test, its current taken through a 0 V meter
vmeter in_sig a 0
xdut a vcm en en_b vdda 0 sample_tg

* enable from a level shifter driven by a buf_1, open at 0.3 us, closed again at 4 us
vctl ctl_src 0 pwl(0 {vddd} 0.3u {vddd} 0.3002u 0 4u 0 4.0002u {vddd})
rctl ctl_src ctl_a 1k
xbuf ctl ctl_a vdrv 0 sg13g2_buf_1
xshift ctl en en_b vdrv vdda 0 level_shifter
xwire_en en 0 cparasitic C=20f
xwire_en_b en_b 0 cparasitic C=20f

.csparam vdd_half={vdd/2}

.control
set num_threads=1
save in_sig en i(vmeter)
tran 1n 6u

* charge injection as the switch opens
meas tran before find v(in_sig) at=0.29u
meas tran after avg v(in_sig) from=0.8u to=1.0u
let injection_uv = (after - before) * 1e6
echo injection_uv = $&injection_uv

* off leakage, near vcm and 0.43 V below it
meas tran leak_top avg i(vmeter) from=0.8u to=1.6u
meas tran leak_bottom avg i(vmeter) from=2.8u to=3.8u
let leak_fa = max(abs(leak_top), abs(leak_bottom)) * 1e15
echo leak_fa = $&leak_fa

* settling to 0.1 LSB at in_sig after closing
meas tran closed when v(en)=$&vdd_half rise=1
meas tran final avg v(in_sig) from=5.8u to=6u
let error = abs(v(in_sig) - final)
meas tran settled when error=41.5e-6 fall=last
let settle_ns = (settled - closed) * 1e9
echo settle_ns = $&settle_ns
.endc
.end
