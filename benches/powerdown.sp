powerdown bench: the column with pd asserted, supply and bias-line currents from a transient

.include spice/cidac.spice
.include spice/comparator.spice
.include spice/column.spice
.param vdd=1.8 vddd=1.2

* supplies and bias lines through their source impedance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
vb_pd vb_pd_s 0 1.045
rb_pd vb_pd_s vb_pd 10k
vb_pu vb_pu_s 0 {vdd-1.2}
rb_pu vb_pu_s vb_pu 10k
vcm vcm_s 0 {vdd-0.25}
rcm vcm_s vcm 1k
vbn vbn_s 0 0.62
rbn vbn_s vbn 10k

* column line at its reset level
vcol col_s 0 0.9
rcol col_s col 10k

* the sequencer in power-down holds every control low but pd_a; its output cells drive the column
vlow low 0 0
xbuf_pd l_pd_a vddd vddd 0 sg13g2_buf_1
xbuf_sample l_sample low vddd 0 sg13g2_buf_1
xbuf_az l_az low vddd 0 sg13g2_buf_1
xbuf_rst_cd l_rst_cd low vddd 0 sg13g2_buf_1
xbuf_rst_u l_rst_u low vddd 0 sg13g2_buf_1
xbuf_rst_cs l_rst_cs low vddd 0 sg13g2_buf_1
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
xbuf_en_amp l_en_amp low vddd 0 sg13g2_buf_1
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

xcol col dec vcm vbn vb_pd vb_pu
+ l_sample l_az l_rst_cd l_rst_u l_rst_cs l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda vddd 0 column

.control
set num_threads=1
save i(vdda) i(vddd) i(vb_pd) i(vb_pu) i(vcm) i(vbn) v(xcol.vdda_sw)
tran 10n 20u
meas tran i_vdda avg i(vdda) from=15u to=20u
meas tran i_vddd avg i(vddd) from=15u to=20u
meas tran i_pd avg i(vb_pd) from=15u to=20u
meas tran i_pu avg i(vb_pu) from=15u to=20u
meas tran i_cm avg i(vcm) from=15u to=20u
meas tran i_bn avg i(vbn) from=15u to=20u
meas tran rail find v(xcol.vdda_sw) at=20u
let idd_na = -1e9*i_vdda
let iddd_na = -1e9*i_vddd
let vb_pd_na = -1e9*i_pd
let vb_pu_na = -1e9*i_pu
let vcm_na = -1e9*i_cm
let vbn_na = -1e9*i_bn
let switched_rail_mv = 1000*rail
print idd_na iddd_na vb_pd_na vb_pu_na vcm_na vbn_na switched_rail_mv
.endc
.end
