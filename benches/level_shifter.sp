level_shifter: flip time, energy and leakage, vddd to vdda
.param vdd=1.8 vddd=1.2

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}

* stimulus through a buf_1 on vddd
vsrc src 0 pwl(0 0 20n 0 20.2n {vddd} 120n {vddd} 120.2n 0)
rsrc src a 1k
xdrv in a vdrv 0 sg13g2_buf_1

* shifter under test, 100 fF of switch gates and wiring on each output
xdut in out out_b vddd vdda 0 level_shifter
xload out 0 cap_cmim w=8.1u l=8.1u m=1
xload_b out_b 0 cap_cmim w=8.1u l=8.1u m=1

.csparam vdd_half={vdd/2}
.csparam vddd_half={vddd/2}
.csparam supply={vdd}

.control
set num_threads=1
save in out out_b i(vdda) i(vddd)
tran 20p 220n

* delays, 50 % to 50 %
meas tran out_rise trig v(in) val=$&vddd_half rise=1 targ v(out) val=$&vdd_half rise=1
meas tran out_fall trig v(in) val=$&vddd_half fall=1 targ v(out) val=$&vdd_half fall=1
meas tran outb_fall trig v(in) val=$&vddd_half rise=1 targ v(out_b) val=$&vdd_half fall=1
meas tran outb_rise trig v(in) val=$&vddd_half fall=1 targ v(out_b) val=$&vdd_half rise=1
let flip = max(max(out_rise, out_fall), max(outb_fall, outb_rise))
let flip_ns = flip * 1e9
echo flip_ns = $&flip_ns

* energy of one rise and one fall from vdda
meas tran charge integ i(vdda) from=15n to=215n
let energy_fj = -charge * supply * 1e15
echo energy_fj = $&energy_fj

* static current in each input state
meas tran vdda_high avg i(vdda) from=90n to=118n
meas tran vdda_low avg i(vdda) from=190n to=218n
meas tran vddd_high avg i(vddd) from=90n to=118n
meas tran vddd_low avg i(vddd) from=190n to=218n
let leak_vdda_high_pa = -vdda_high * 1e12
let leak_vdda_low_pa = -vdda_low * 1e12
let leak_vddd_high_pa = -vddd_high * 1e12
let leak_vddd_low_pa = -vddd_low * 1e12
echo leak_vdda_high_pa = $&leak_vdda_high_pa
echo leak_vdda_low_pa = $&leak_vdda_low_pa
echo leak_vddd_high_pa = $&leak_vddd_high_pa
echo leak_vddd_low_pa = $&leak_vddd_low_pa

.endc
.end
