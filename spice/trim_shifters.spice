* trim shifters: the 14 trim bits of the sequencer's register (coarse tc, pedestal tp) at
* vdda for the trim banks' gates; each is the column's level shifter, and only the true
* output is taken. The bits hold still through every conversion, so the column and cidac
* benches take a static view of this block (benches/trim_shifters_static.spice).
.subckt trim_shifters l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6 l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vddd vdda vssa
xls_tc0 l_tc0 tc0 tc_b0 vddd vdda vssa level_shifter
xls_tc1 l_tc1 tc1 tc_b1 vddd vdda vssa level_shifter
xls_tc2 l_tc2 tc2 tc_b2 vddd vdda vssa level_shifter
xls_tc3 l_tc3 tc3 tc_b3 vddd vdda vssa level_shifter
xls_tc4 l_tc4 tc4 tc_b4 vddd vdda vssa level_shifter
xls_tc5 l_tc5 tc5 tc_b5 vddd vdda vssa level_shifter
xls_tc6 l_tc6 tc6 tc_b6 vddd vdda vssa level_shifter
xls_tp0 l_tp0 tp0 tp_b0 vddd vdda vssa level_shifter
xls_tp1 l_tp1 tp1 tp_b1 vddd vdda vssa level_shifter
xls_tp2 l_tp2 tp2 tp_b2 vddd vdda vssa level_shifter
xls_tp3 l_tp3 tp3 tp_b3 vddd vdda vssa level_shifter
xls_tp4 l_tp4 tp4 tp_b4 vddd vdda vssa level_shifter
xls_tp5 l_tp5 tp5 tp_b5 vddd vdda vssa level_shifter
xls_tp6 l_tp6 tp6 tp_b6 vddd vdda vssa level_shifter
.ends trim_shifters
