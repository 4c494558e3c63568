powerdown bench: the column with pd asserted, supply and bias-line currents from a transient

.include spice/cidac.spice
.include spice/comparator.spice
.include spice/inject_gate.spice
.include spice/trim_shifters.spice
.include spice/column.spice
.param vdd=1.8 vddd=1.2

* supplies and bias lines through their source impedance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vb_pd vb_pd_s 0 1.045
rb_pd vb_pd_s vb_pd 10k
vb_pu vb_pu_s 0 {vdd-1.22}
rb_pu vb_pu_s vb_pu 10k
vcm vcm_s 0 {vdd-0.25}
rcm vcm_s vcm 1k
vbn vbn_s 0 0.62
rbn vbn_s vbn 10k

* one meter on each supply strap of the column
vm_amp vdda vdda_amp 0
vm_cmp vdda vdda_cmp 0
vm_ls vdda vdda_ls 0
vm_win vdda vdda_win 0
vm_dac vdda vdda_dac 0

* column line at its reset level
vcol col_s 0 0.9
rcol col_s col 10k

* the sequencer in power-down holds every control low but pd_a; its output cells drive the column
vlow low 0 0
xbuf_pd l_pd_a vddd vddd 0 sg13g2_buf_1
xbuf_sample l_sample_n low vddd 0 sg13g2_buf_1
xbuf_az l_az_n low vddd 0 sg13g2_buf_1
xbuf_rst_cd l_rst_cd_n low vddd 0 sg13g2_buf_1
xbuf_rst_u l_rst_u_n low vddd 0 sg13g2_buf_1
xbuf_rst_cs l_rst_cs_n low vddd 0 sg13g2_buf_1
xbuf_dn l_dn low vddd 0 sg13g2_buf_1
xbuf_inj0 l_inj0 low vddd 0 sg13g2_buf_1
xbuf_inj1 l_inj1 low vddd 0 sg13g2_buf_1
xbuf_inj2 l_inj2 low vddd 0 sg13g2_buf_1
xbuf_inj3 l_inj3 low vddd 0 sg13g2_buf_1
xbuf_inj4 l_inj4 low vddd 0 sg13g2_buf_1
xbuf_inj5 l_inj5 low vddd 0 sg13g2_buf_1
xbuf_inj6 l_inj6 low vddd 0 sg13g2_buf_1
xbuf_inj_c l_inj_c low vddd 0 sg13g2_buf_1
xbuf_inj_p l_inj_p low vddd 0 sg13g2_buf_1
xbuf_en_amp l_en_amp_n low vddd 0 sg13g2_buf_1
xbuf_clk_cmp l_clk_cmp low vddd 0 sg13g2_buf_1
xbuf_tc0 l_tc0 low vddd 0 sg13g2_buf_1
xbuf_tc1 l_tc1 low vddd 0 sg13g2_buf_1
xbuf_tc2 l_tc2 low vddd 0 sg13g2_buf_1
xbuf_tc3 l_tc3 low vddd 0 sg13g2_buf_1
xbuf_tc4 l_tc4 low vddd 0 sg13g2_buf_1
xbuf_tc5 l_tc5 low vddd 0 sg13g2_buf_1
xbuf_tc6 l_tc6 low vddd 0 sg13g2_buf_1
xbuf_tp0 l_tp0 low vddd 0 sg13g2_buf_1
xbuf_tp1 l_tp1 low vddd 0 sg13g2_buf_1
xbuf_tp2 l_tp2 low vddd 0 sg13g2_buf_1
xbuf_tp3 l_tp3 low vddd 0 sg13g2_buf_1
xbuf_tp4 l_tp4 low vddd 0 sg13g2_buf_1
xbuf_tp5 l_tp5 low vddd 0 sg13g2_buf_1
xbuf_tp6 l_tp6 low vddd 0 sg13g2_buf_1

* In power-down the preamplifier outputs, in_dac and the latch reset nodes sit just below
* vdda behind diode loads that carry only leakage, and Newton fails on them. They start near
* vdda instead; any error is a relaxation current through those diodes, pA at most.
* The dead ci-cell nodes behind the clamped rail have almost no conductance at ss and -20 C,
* where the solver returns nan. A 0.1 pS shunt on every node defines them. Its current, about
* 40 pA in all at tt, is drawn from the sources and counted, so the figures can only read high.
.option rshunt=1e13
.ic v(xcol.in_dac)={vdd-0.05} v(xcol.xcmp.outp)={vdd-0.05} v(xcol.xcmp.outn)={vdd-0.05}
.ic v(xcol.xcmp.cmp_p)={vdd-0.05} v(xcol.xcmp.cmp_n)={vdd-0.05} v(xcol.xcmp.xsa.rst)={vdd-0.05}

xcol col dec vcm vbn vb_pd vb_pu
+ l_sample_n l_az_n l_rst_cd_n l_rst_u_n l_rst_cs_n l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp_n l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda_amp vdda_cmp vdda_ls vdda_win vdda_dac vddd 0 column

.control
set num_threads=1
save i(vdda) i(vddd) i(vb_pd) i(vb_pu) i(vcm) i(vbn)
save i(vm_amp) i(vm_cmp) i(vm_ls) i(vm_win) i(vm_dac)
save v(xcol.vdda_ls_sw) v(xcol.vdda_dac_sw) v(xcol.vdda_win_sw)
tran 10n 20u

meas tran i_vdda avg i(vdda) from=15u to=20u
meas tran i_vddd avg i(vddd) from=15u to=20u
meas tran i_pd avg i(vb_pd) from=15u to=20u
meas tran i_pu avg i(vb_pu) from=15u to=20u
meas tran i_cm avg i(vcm) from=15u to=20u
meas tran i_bn avg i(vbn) from=15u to=20u
meas tran i_amp avg i(vm_amp) from=15u to=20u
meas tran i_cmp avg i(vm_cmp) from=15u to=20u
meas tran i_ls avg i(vm_ls) from=15u to=20u
meas tran i_win avg i(vm_win) from=15u to=20u
meas tran i_dac avg i(vm_dac) from=15u to=20u
meas tran rail_ls find v(xcol.vdda_ls_sw) at=20u
meas tran rail_dac find v(xcol.vdda_dac_sw) at=20u
meas tran rail_win find v(xcol.vdda_win_sw) at=20u

* currents out of each source into the column
let vdda_na = -1e9*i_vdda
let iddd_na = -1e9*i_vddd
let vb_pd_na = -1e9*i_pd
let vb_pu_na = -1e9*i_pu
let vcm_na = -1e9*i_cm
let vbn_na = -1e9*i_bn
let amp_na = 1e9*i_amp
let cmp_na = 1e9*i_cmp
let ls_na = 1e9*i_ls
let win_na = 1e9*i_win
let dac_na = 1e9*i_dac

* A bias line that sinks current adds nothing to idd_na: that current has already been
* drawn from vdda and is counted there, so only a line that sources current is added.
let idd_na = vdda_na + max(vb_pd_na, 0) + max(vb_pu_na, 0) + max(vcm_na, 0) + max(vbn_na, 0)
let ls_rail_mv = 1000*rail_ls
let dac_rail_mv = 1000*rail_dac
let win_rail_mv = 1000*rail_win
print idd_na vdda_na iddd_na vb_pd_na vb_pu_na vcm_na vbn_na
print amp_na cmp_na ls_na win_na dac_na ls_rail_mv dac_rail_mv win_rail_mv
.endc
.end
