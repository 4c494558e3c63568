level_shifter powered down: outputs and logic current under an off header
.param vdd=1.8 vddd=1.2

* supplies
vsupply vsupply 0 {vdd}
vddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}

* inputs held high and low by buf_1 cells on vddd
rhigh vdrv high_a 1k
rlow 0 low_a 1k
xdrv_high in_high high_a vdrv 0 sg13g2_buf_1
xdrv_low in_low low_a vdrv 0 sg13g2_buf_1

* switched rail behind an off hv header shared by the two shifters, clamped to vssa as in
* the column; a rail held by leakage alone gave no operating point at ss 70 C and ff -20 C
xheader rail vsupply vsupply vsupply sg13_hv_pmos w=1u l=2u ng=1 m=1
* clamp 0.5/0.5 um, the column's
xclamp rail vsupply 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
xhigh in_high out_high out_b_high vddd rail 0 level_shifter
xlow in_low out_low out_b_low vddd rail 0 level_shifter
xload_high out_high 0 cap_cmim w=8.1u l=8.1u m=1
xload_b_high out_b_high 0 cap_cmim w=8.1u l=8.1u m=1
xload_low out_low 0 cap_cmim w=8.1u l=8.1u m=1
xload_b_low out_b_low 0 cap_cmim w=8.1u l=8.1u m=1

.control
set num_threads=1
save rail out_high out_b_high out_low out_b_low i(vddd) i(vsupply)
tran 1n 100n

meas tran rail_v avg v(rail) from=50n to=100n
meas tran high_out avg v(out_high) from=50n to=100n
meas tran high_out_b avg v(out_b_high) from=50n to=100n
meas tran low_out avg v(out_low) from=50n to=100n
meas tran low_out_b avg v(out_b_low) from=50n to=100n
meas tran logic_current avg i(vddd) from=50n to=100n
meas tran supply_current avg i(vsupply) from=50n to=100n
let pd_rail_mv = rail_v * 1e3
let pd_out_mv = max(max(high_out, high_out_b), max(low_out, low_out_b)) * 1e3
let pd_vddd_pa = -logic_current * 1e12 / 2
let pd_vdda_pa = -supply_current * 1e12 / 2
echo pd_rail_mv = $&pd_rail_mv
echo pd_out_mv = $&pd_out_mv
echo pd_vddd_pa = $&pd_vddd_pa
echo pd_vdda_pa = $&pd_vdda_pa
.endc
.end
