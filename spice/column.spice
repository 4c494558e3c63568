* acacolumnsar column: CDS input, comparator, c-ciDAC and the level shifters from the sequencer
* logic inputs (l_*) are vddd levels from the sequencer's standard cells; the switch and
* amplifier enables (l_*_n) are active low, and their shifters take the outputs swapped
* the five vdda pins are one supply on the chip, brought out as separate straps so that each
* branch's energy can be read: preamplifier, latch, level shifters, inject window, ci-cells
* with their inject gates
.subckt column col dec vcm vbn vb_pd vb_pu
+ l_sample_n l_az_n l_rst_cd_n l_rst_u_n l_rst_cs_n l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp_n l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda_amp vdda_cmp vdda_ls vdda_win vdda_dac vddd vssa

* power-down headers on the shifters, the window and the ci-cells; each clamp pulls its
* switched rail down at once, since leakage alone takes milliseconds to settle it
xls_pd l_pd_a pd_h pd_h_b vddd vdda_ls vssa level_shifter
* shifter header 20/0.5 um: a few hundred ohms against the switching current of 31 shifters
xheader_ls vdda_ls_sw pd_h vdda_ls vdda_ls sg13_hv_pmos w=20u l=0.5u ng=4
* clamps 0.5/0.5 um: they only discharge a rail and its decoupling
xclamp_ls vdda_ls_sw pd_h vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
* 0.6 pF holds the rail while many shifters switch on one edge
xdecap_ls vdda_ls_sw vssa cap_cmim w=20u l=20u m=1
* ci-cell header 20/0.5 um and 1 pF: when a window closes on the xu lift, 127 pull-up
* cascode gates (about 0.8 pF) are pulled from vb_pu to this rail within a few ns
xheader_dac vdda_dac_sw pd_h vdda_dac vdda_dac sg13_hv_pmos w=20u l=0.5u ng=4
xclamp_dac vdda_dac_sw pd_h vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
xdecap_dac vdda_dac_sw vssa cap_cmim w=25.8u l=25.8u m=1
* window header 4/0.5 um and 0.15 pF: the window's output stage charges
* about 66 fF of inject gates and wire, which an undecoupled rail cannot supply
xheader_win vdda_win_sw pd_h vdda_win vdda_win sg13_hv_pmos w=4u l=0.5u ng=1
xclamp_win vdda_win_sw pd_h vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
xdecap_win vdda_win_sw vssa cap_cmim w=10u l=10u m=1

* input coupling and sampling switch
* cin 1 pF (25.8 um square); in_sig then follows the column line with alpha near 0.97
xcin col in_sig cap_cmim w=25.8u l=25.8u m=1
xsample in_sig vcm sample sample_b vdda_amp vssa sample_tg
xw_sig in_sig vssa cparasitic c=20f

* comparator: preamplifier, offset storage and latch
xcmp in_sig in_dac dec az az_b en_amp clk_cmp vbn vdda_amp vdda_cmp vddd vssa comparator_split

* c-ciDAC
xdac in_dac xc xd xu c_fire_b c_dump_b p_fire_b p_dump_b
+ d_fire_b0 d_fire_b1 d_fire_b2 d_fire_b3 d_fire_b4 d_fire_b5 d_fire_b6
+ d_dump_b0 d_dump_b1 d_dump_b2 d_dump_b3 d_dump_b4 d_dump_b5 d_dump_b6
+ u_fire0 u_fire1 u_fire2 u_fire3 u_fire4 u_fire5 u_fire6
+ u_dump0 u_dump1 u_dump2 u_dump3 u_dump4 u_dump5 u_dump6
+ rst_cs rst_cs_b rst_cd_b rst_u tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ vb_pd vb_pu vdda_dac_sw vssa cidac

* window start after both reset edges: rst_cs_b releases the pull-up resets at once, but
* rst_cs, which releases the 298 pull-down reset gates, waits for the shifter's weak latch
* PMOS (7.3 ns at ss, 1.65 V, -20 C), and a cell that fires before its reset has opened
* loses part of its charge into vssa
xws_ip rst_cs_bb rst_cs_b vdda_win_sw vdda_win_sw sg13_hv_pmos w=0.6u l=0.45u
xws_in rst_cs_bb rst_cs_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xws_p1 ws_mid rst_cs vdda_win_sw vdda_win_sw sg13_hv_pmos w=1u l=0.45u
xws_p2 win_start rst_cs_bb ws_mid vdda_win_sw sg13_hv_pmos w=1u l=0.45u
xws_n1 win_start rst_cs vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xws_n2 win_start rst_cs_bb vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xw_ws win_start vssa cparasitic c=2f

* inject window, timed from the tail reference on vbn
xwin win_start vbn win vdda_win_sw vssa inject_window

* inject gates, dn decoded per weight; a fine gate's fire output dumps the pull-up cell
* and its dump output fires it, so the pull-up cell fires when dn is low
xg_c inj_c win dn dn_b c_fire_b c_dump_b c_fire c_dump vdda_dac_sw vssa inject_gate
xg_p inj_p win dn dn_b p_fire_b p_dump_b p_fire p_dump vdda_dac_sw vssa inject_gate
xg_0 inj0 win dn dn_b d_fire_b0 d_dump_b0 u_dump0 u_fire0 vdda_dac_sw vssa inject_gate
xg_1 inj1 win dn dn_b d_fire_b1 d_dump_b1 u_dump1 u_fire1 vdda_dac_sw vssa inject_gate
xg_2 inj2 win dn dn_b d_fire_b2 d_dump_b2 u_dump2 u_fire2 vdda_dac_sw vssa inject_gate
xg_3 inj3 win dn dn_b d_fire_b3 d_dump_b3 u_dump3 u_fire3 vdda_dac_sw vssa inject_gate
xg_4 inj4 win dn dn_b d_fire_b4 d_dump_b4 u_dump4 u_fire4 vdda_dac_sw vssa inject_gate
xg_5 inj5 win dn dn_b d_fire_b5 d_dump_b5 u_dump5 u_fire5 vdda_dac_sw vssa inject_gate
xg_6 inj6 win dn dn_b d_fire_b6 d_dump_b6 u_dump6 u_fire6 vdda_dac_sw vssa inject_gate

* local decoupling of the ci-cell bias lines against the cascode gate kicks
* 0.6 pF each: with the 10 kOhm line the kick of a firing recovers in about 6 ns
xdecap_pd vb_pd vssa cap_cmim w=20u l=20u m=1
xdecap_pu vb_pu vssa cap_cmim w=20u l=20u m=1

* level shifters
xls_sample l_sample_n sample_b sample vddd vdda_ls_sw vssa level_shifter
xls_az l_az_n az_b az vddd vdda_ls_sw vssa level_shifter
xls_rst_cd l_rst_cd_n rst_cd_b rst_cd vddd vdda_ls_sw vssa level_shifter
xls_rst_u l_rst_u_n rst_u_b rst_u vddd vdda_ls_sw vssa level_shifter
xls_rst_cs l_rst_cs_n rst_cs_b rst_cs vddd vdda_ls_sw vssa level_shifter
xls_dn l_dn dn dn_b vddd vdda_ls_sw vssa level_shifter
xls_inj_c l_inj_c inj_c inj_c_n vddd vdda_ls_sw vssa level_shifter
xls_inj_p l_inj_p inj_p inj_p_n vddd vdda_ls_sw vssa level_shifter
xls_en_amp l_en_amp_n en_amp_b en_amp vddd vdda_ls_sw vssa level_shifter
xls_clk_cmp l_clk_cmp clk_cmp clk_cmp_b vddd vdda_ls_sw vssa level_shifter
xls_inj0 l_inj0 inj0 inj_n0 vddd vdda_ls_sw vssa level_shifter
xls_inj1 l_inj1 inj1 inj_n1 vddd vdda_ls_sw vssa level_shifter
xls_inj2 l_inj2 inj2 inj_n2 vddd vdda_ls_sw vssa level_shifter
xls_inj3 l_inj3 inj3 inj_n3 vddd vdda_ls_sw vssa level_shifter
xls_inj4 l_inj4 inj4 inj_n4 vddd vdda_ls_sw vssa level_shifter
xls_inj5 l_inj5 inj5 inj_n5 vddd vdda_ls_sw vssa level_shifter
xls_inj6 l_inj6 inj6 inj_n6 vddd vdda_ls_sw vssa level_shifter
* the trim bits, static through every conversion, in a block of their own
xls_trim l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6 l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vddd vdda_ls_sw vssa trim_shifters
.ends column
