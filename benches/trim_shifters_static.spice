* Static view of the trim shifters, for every run of the column subcircuit in the column and
* cidac benches. The trim bits hold still through the column bench's transistor run, and in
* the bias, model and cidac runs they change only while every node is reset, so each
* shifter's latch is taken as settled: a smooth ideal source sets its latch node q_b from the
* bit, and the shifter's own output inverter (the level_shifter cell's XMOP1 and XMON1, at
* the cell's sizes, which tests/test_characterize.tcl compares) drives the trim bank, so the
* banks see the shifter's output at every corner. In the model run at tt, 27 C the steps
* read within 0.015 % of the shifters on transistors (design notes, Column run). The tanh
* only keeps the source smooth where a bit changes, and the bits reach it without output
* cells. The shifters themselves are the level_shifter cell, which the level_shifter bench
* judges, and the powerdown bench takes them on transistors for their leakage.
.subckt trim_shifters l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6 l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vddd vdda vssa
btc0 q_b_tc0 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc0,vssa)-0.5*v(vddd,vssa))))
xop_tc0 tc0 q_b_tc0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc0 tc0 q_b_tc0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc1 q_b_tc1 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc1,vssa)-0.5*v(vddd,vssa))))
xop_tc1 tc1 q_b_tc1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc1 tc1 q_b_tc1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc2 q_b_tc2 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc2,vssa)-0.5*v(vddd,vssa))))
xop_tc2 tc2 q_b_tc2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc2 tc2 q_b_tc2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc3 q_b_tc3 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc3,vssa)-0.5*v(vddd,vssa))))
xop_tc3 tc3 q_b_tc3 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc3 tc3 q_b_tc3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc4 q_b_tc4 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc4,vssa)-0.5*v(vddd,vssa))))
xop_tc4 tc4 q_b_tc4 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc4 tc4 q_b_tc4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc5 q_b_tc5 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc5,vssa)-0.5*v(vddd,vssa))))
xop_tc5 tc5 q_b_tc5 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc5 tc5 q_b_tc5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btc6 q_b_tc6 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tc6,vssa)-0.5*v(vddd,vssa))))
xop_tc6 tc6 q_b_tc6 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tc6 tc6 q_b_tc6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp0 q_b_tp0 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp0,vssa)-0.5*v(vddd,vssa))))
xop_tp0 tp0 q_b_tp0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp0 tp0 q_b_tp0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp1 q_b_tp1 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp1,vssa)-0.5*v(vddd,vssa))))
xop_tp1 tp1 q_b_tp1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp1 tp1 q_b_tp1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp2 q_b_tp2 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp2,vssa)-0.5*v(vddd,vssa))))
xop_tp2 tp2 q_b_tp2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp2 tp2 q_b_tp2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp3 q_b_tp3 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp3,vssa)-0.5*v(vddd,vssa))))
xop_tp3 tp3 q_b_tp3 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp3 tp3 q_b_tp3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp4 q_b_tp4 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp4,vssa)-0.5*v(vddd,vssa))))
xop_tp4 tp4 q_b_tp4 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp4 tp4 q_b_tp4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp5 q_b_tp5 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp5,vssa)-0.5*v(vddd,vssa))))
xop_tp5 tp5 q_b_tp5 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp5 tp5 q_b_tp5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
btp6 q_b_tp6 vssa v=v(vdda,vssa)*(0.5-0.5*tanh(40*(v(l_tp6,vssa)-0.5*v(vddd,vssa))))
xop_tp6 tp6 q_b_tp6 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xon_tp6 tp6 q_b_tp6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends trim_shifters
