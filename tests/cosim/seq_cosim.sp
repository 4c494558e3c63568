sequencer RTL in d_cosim through Icarus

.param vlogic = 1.2
.csparam vlogic = {vlogic}

* stimulus on vddd levels
vclk clk 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.205u {vlogic})
vstart start 0 pwl(0 0 3.7u 0 3.705u {vlogic} 4.6u {vlogic} 4.605u 0
+ 71.7u 0 71.705u {vlogic} 72.6u {vlogic} 72.605u 0)
vdec dec 0 pulse(0 {vlogic} 0.05u 5n 5n 995n 2u)
vlow low 0 0

* bridges into the logic
abridge_in [low low dec low low start low rst_n clk]
+ [scan_en_d scan_in_d dec_d mode1_d mode0_d start_d pd_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

* sequencer
aseq [scan_en_d scan_in_d dec_d mode1_d mode0_d start_d pd_d rst_n_d clk_d]
+ [trim_p6_d trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+  trim_c6_d trim_c5_d trim_c4_d trim_c3_d trim_c2_d trim_c1_d trim_c0_d
+  pd_a_d clk_cmp_d en_amp_d inj_p_d inj_c_d
+  inj_f6_d inj_f5_d inj_f4_d inj_f3_d inj_f2_d inj_f1_d inj_f0_d
+  dn_d rst_cs_d rst_u_d rst_cd_d az_d sample_d
+  row_tx_d row_rst_d scan_out_d trim_flag_d busy_d code_valid_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/seq_cosim_test.vvp"]

* bridges out to vddd levels
abridge_out [trim_p6_d trim_p0_d trim_c6_d trim_c2_d trim_c0_d pd_a_d clk_cmp_d en_amp_d inj_p_d inj_c_d
+ inj_f5_d inj_f0_d dn_d rst_cs_d rst_u_d az_d sample_d row_tx_d trim_flag_d busy_d code_valid_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [trim_p6 trim_p0 trim_c6 trim_c2 trim_c0 pd_a clk_cmp en_amp inj_p inj_c
+ inj_f5 inj_f0 dn rst_cs rst_u az sample row_tx trim_flag busy code_valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vlogic} t_rise=1n t_fall=1n)

.control
set num_threads=1
tran 5n 105u

* reset and power-down state
meas tran alive_in_reset find v(trim_c0) at=1.5u
meas tran busy_in_reset find v(busy) at=1.5u

* preloaded trims
meas tran trim_c6_bit find v(trim_c6) at=10u
meas tran trim_c2_bit find v(trim_c2) at=10u
meas tran trim_c0_bit find v(trim_c0) at=10u
meas tran trim_p6_bit find v(trim_p6) at=10u
meas tran trim_p0_bit find v(trim_p0) at=10u
meas tran trim_flag_bit find v(trim_flag) at=10u

* wake-up and first conversion
meas tran busy_rise when v(busy)=0.6 rise=1
meas tran busy_fall when v(busy)=0.6 fall=1
meas tran valid_rise when v(code_valid)=0.6 rise=1
meas tran first_code_valid find v(code_valid) at=60u
meas tran c0 find v(code0) at=60u
meas tran c1 find v(code1) at=60u
meas tran c2 find v(code2) at=60u
meas tran c3 find v(code3) at=60u
meas tran c4 find v(code4) at=60u
meas tran c5 find v(code5) at=60u
meas tran c6 find v(code6) at=60u
meas tran c7 find v(code7) at=60u
meas tran c8 find v(code8) at=60u
meas tran c9 find v(code9) at=60u
let first_code = (c0 + 2*c1 + 4*c2 + 8*c3 + 16*c4 + 32*c5 + 64*c6 + 128*c7 + 256*c8 + 512*c9) / {vlogic}
echo first_code = $&first_code

* second conversion, no wake-up
meas tran d0 find v(code0) at=104u
meas tran d1 find v(code1) at=104u
meas tran d2 find v(code2) at=104u
meas tran d3 find v(code3) at=104u
meas tran d4 find v(code4) at=104u
meas tran d5 find v(code5) at=104u
meas tran d6 find v(code6) at=104u
meas tran d7 find v(code7) at=104u
meas tran d8 find v(code8) at=104u
meas tran d9 find v(code9) at=104u
let second_code = (d0 + 2*d1 + 4*d2 + 8*d3 + 16*d4 + 32*d5 + 64*d6 + 128*d7 + 256*d8 + 512*d9) / {vlogic}
echo second_code = $&second_code
meas tran valid_rise_second when v(code_valid)=0.6 rise=2

* dn follows dec combinationally in the fine search
meas tran dn_delay_rise trig v(dec) val=0.6 td=50.5u rise=1 targ v(dn) val=0.6 td=50.5u rise=1
meas tran dn_delay_fall trig v(dec) val=0.6 td=50.5u fall=1 targ v(dn) val=0.6 td=50.5u fall=1

* strobes and injections of the first conversion
meas tran first_strobe when v(clk_cmp)=0.6 rise=1
meas tran pedestal_rise when v(inj_p)=0.6 rise=1
meas tran pedestal_fall when v(inj_p)=0.6 fall=1
.endc

.end
