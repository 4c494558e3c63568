* short inject window: every cell fires for the first part of the clock-high half only, so
* in_dac has settled for most of the half cycle before the latch strobes at the falling edge;
* rst_cs_b rises exactly when an injection starts, and the window closes a delay later
.subckt inject_gate in win inj inj_b vdd vss
* nand of the shifter output and the window, then the true output for the pull-up cells
* 1 um devices drive the pass and pull gates of the 64-unit cell, about 0.2 pF, in a few ns
xn1 inj_b in n vss sg13_hv_nmos w=1u l=0.45u
xn2 n win vss vss sg13_hv_nmos w=1u l=0.45u
xp1 inj_b in vdd vdd sg13_hv_pmos w=1u l=0.45u
xp2 inj_b win vdd vdd sg13_hv_pmos w=1u l=0.45u
xn3 inj inj_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xp3 inj inj_b vdd vdd sg13_hv_pmos w=1u l=0.45u
xw1 inj_b vss cparasitic c=5f
xw2 inj vss cparasitic c=5f
.ends inject_gate

* acacolumnsar column: CDS input, comparator, c-ciDAC and the level shifters from the sequencer
* logic inputs (l_*) are vddd levels from the sequencer's standard cells
.subckt column col dec vcm vbn vb_pd vb_pu
+ l_sample l_az l_rst_cd l_rst_u l_rst_cs l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda vddd vssa

* power-down header on the shifters and ci-cells; the clamp pulls the switched rail
* down at once, since leakage alone takes milliseconds to settle it
xls_pd l_pd_a pd_h pd_h_b vddd vdda vssa level_shifter
* header 20/0.5 um: a few hundred ohms against the shifters' switching current; off it leaks tens of pA
xheader vdda_sw pd_h vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4
* clamp 0.5/0.5 um: only discharges the rail and its decoupling, so it can be small
xclamp vdda_sw pd_h vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
* 0.6 pF on the switched rail holds it while many shifters switch on one edge
xdecap_sw vdda_sw vssa cap_cmim w=20u l=20u m=1

* input coupling and sampling switch
* cin 1 pF (25.8 um square); in_sig then follows the column line with alpha near 0.97
xcin col in_sig cap_cmim w=25.8u l=25.8u m=1
xsample in_sig vcm sample sample_b vdda vssa sample_tg
xw_sig in_sig vssa cparasitic c=20f

* comparator: preamplifier, offset storage and latch
xcmp in_sig in_dac dec az az_b en_amp clk_cmp vbn vdda vddd vssa comparator

* c-ciDAC
xdac in_dac xc xd xu inj_b_c inj_b_p injg0 injg1 injg2 injg3 injg4 injg5 injg6
+ inj_b0 inj_b1 inj_b2 inj_b3 inj_b4 inj_b5 inj_b6 dn dn_b rst_cs rst_cs_b rst_cd_b rst_u
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vb_pd vb_pu vdda_sw vssa cidac

* inject window, about 260 ns at tt: a starved inverter on a MIM delays rst_cs_b,
* and the nand passes rst_cs_b until the delayed copy arrives
* plain gates at 0.5/1 um drive only the next gate; the starved 0.3/10 um pull-up on 180 fF sets
* the window, and its slow ramp through w3 costs energy (listed in signoff/pending)
xw_i1n w1 rst_cs_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xw_i1p w1 rst_cs_b vdda_sw vdda_sw sg13_hv_pmos w=1u l=0.45u
xw_i2n w2 w1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xw_i2p w2 w1 vdda_sw vdda_sw sg13_hv_pmos w=0.3u l=10u
xw_cap w2 vssa cap_cmim w=11u l=11u
xw_i3n w3 w2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xw_i3p w3 w2 vdda_sw vdda_sw sg13_hv_pmos w=1u l=0.45u
xw_n1 win_b rst_cs_b wn vssa sg13_hv_nmos w=1u l=0.45u
xw_n2 wn w3 vssa vssa sg13_hv_nmos w=1u l=0.45u
xw_p1 win_b rst_cs_b vdda_sw vdda_sw sg13_hv_pmos w=1u l=0.45u
xw_p2 win_b w3 vdda_sw vdda_sw sg13_hv_pmos w=1u l=0.45u
xw_i4n win win_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xw_i4p win win_b vdda_sw vdda_sw sg13_hv_pmos w=2u l=0.45u
xw_l1 w1 vssa cparasitic c=2f
xw_l2 w3 vssa cparasitic c=2f
xw_l3 win vssa cparasitic c=20f

* gated inject lines: pull-down cells take the low-active output, pull-up cells the true one
xg_c inj_c win inj_g_c inj_b_c vdda_sw vssa inject_gate
xg_p inj_p win inj_g_p inj_b_p vdda_sw vssa inject_gate
xg_0 inj0 win injg0 inj_b0 vdda_sw vssa inject_gate
xg_1 inj1 win injg1 inj_b1 vdda_sw vssa inject_gate
xg_2 inj2 win injg2 inj_b2 vdda_sw vssa inject_gate
xg_3 inj3 win injg3 inj_b3 vdda_sw vssa inject_gate
xg_4 inj4 win injg4 inj_b4 vdda_sw vssa inject_gate
xg_5 inj5 win injg5 inj_b5 vdda_sw vssa inject_gate
xg_6 inj6 win injg6 inj_b6 vdda_sw vssa inject_gate

* local decoupling of the ci-cell bias lines against the cascode gate kicks
* 0.6 pF each: with the 10 kOhm line the kick of a firing recovers in about 6 ns
xdecap_pd vb_pd vssa cap_cmim w=20u l=20u m=1
xdecap_pu vb_pu vssa cap_cmim w=20u l=20u m=1

* level shifters
xls_sample l_sample sample sample_b vddd vdda_sw vssa level_shifter
xls_az l_az az az_b vddd vdda_sw vssa level_shifter
xls_rst_cd l_rst_cd rst_cd rst_cd_b vddd vdda_sw vssa level_shifter
xls_rst_u l_rst_u rst_u rst_u_b vddd vdda_sw vssa level_shifter
xls_rst_cs l_rst_cs rst_cs rst_cs_b vddd vdda_sw vssa level_shifter
xls_dn l_dn dn dn_b vddd vdda_sw vssa level_shifter
xls_inj_c l_inj_c inj_c inj_c_n vddd vdda_sw vssa level_shifter
xls_inj_p l_inj_p inj_p inj_p_n vddd vdda_sw vssa level_shifter
xls_en_amp l_en_amp en_amp en_amp_b vddd vdda_sw vssa level_shifter
xls_clk_cmp l_clk_cmp clk_cmp clk_cmp_b vddd vdda_sw vssa level_shifter
xls_inj0 l_inj0 inj0 inj_n0 vddd vdda_sw vssa level_shifter
xls_inj1 l_inj1 inj1 inj_n1 vddd vdda_sw vssa level_shifter
xls_inj2 l_inj2 inj2 inj_n2 vddd vdda_sw vssa level_shifter
xls_inj3 l_inj3 inj3 inj_n3 vddd vdda_sw vssa level_shifter
xls_inj4 l_inj4 inj4 inj_n4 vddd vdda_sw vssa level_shifter
xls_inj5 l_inj5 inj5 inj_n5 vddd vdda_sw vssa level_shifter
xls_inj6 l_inj6 inj6 inj_n6 vddd vdda_sw vssa level_shifter
xls_tc0 l_tc0 tc0 tc_b0 vddd vdda_sw vssa level_shifter
xls_tc1 l_tc1 tc1 tc_b1 vddd vdda_sw vssa level_shifter
xls_tc2 l_tc2 tc2 tc_b2 vddd vdda_sw vssa level_shifter
xls_tc3 l_tc3 tc3 tc_b3 vddd vdda_sw vssa level_shifter
xls_tc4 l_tc4 tc4 tc_b4 vddd vdda_sw vssa level_shifter
xls_tc5 l_tc5 tc5 tc_b5 vddd vdda_sw vssa level_shifter
xls_tc6 l_tc6 tc6 tc_b6 vddd vdda_sw vssa level_shifter
xls_tp0 l_tp0 tp0 tp_b0 vddd vdda_sw vssa level_shifter
xls_tp1 l_tp1 tp1 tp_b1 vddd vdda_sw vssa level_shifter
xls_tp2 l_tp2 tp2 tp_b2 vddd vdda_sw vssa level_shifter
xls_tp3 l_tp3 tp3 tp_b3 vddd vdda_sw vssa level_shifter
xls_tp4 l_tp4 tp4 tp_b4 vddd vdda_sw vssa level_shifter
xls_tp5 l_tp5 tp5 tp_b5 vddd vdda_sw vssa level_shifter
xls_tp6 l_tp6 tp6 tp_b6 vddd vdda_sw vssa level_shifter
.ends column
