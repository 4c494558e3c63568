* Static view of the trim shifters, for every run of the column subcircuit in the column and
* cidac benches. The trim bits hold still through the column bench's transistor run, and in
* the bias, model and cidac runs they change only while every node is reset, so each
* shifter is its settled output: the switched shifter rail when the bit is high, 0 when it is
* low, behind 4 kOhm. That is below the shifter's own output resistance, 8.6 kOhm high and
* 5.2 kOhm low at 10 uA, tt, 27 C (a DC run of the cell, 2026-12-21), and the difference has
* not been run through the benches (signoff/pending, trim-shifter-view). The tanh only
* keeps the source smooth where a bit changes, and the bits reach it without output cells.
* The shifters themselves are the level_shifter cell, which the level_shifter bench judges,
* and the powerdown bench takes them on transistors for their leakage.
.subckt trim_shifters l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6 l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6 vddd vdda vssa
btc0 tc_s0 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc0,vssa)-0.5*v(vddd,vssa))))
rtc0 tc_s0 tc0 4k
btc1 tc_s1 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc1,vssa)-0.5*v(vddd,vssa))))
rtc1 tc_s1 tc1 4k
btc2 tc_s2 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc2,vssa)-0.5*v(vddd,vssa))))
rtc2 tc_s2 tc2 4k
btc3 tc_s3 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc3,vssa)-0.5*v(vddd,vssa))))
rtc3 tc_s3 tc3 4k
btc4 tc_s4 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc4,vssa)-0.5*v(vddd,vssa))))
rtc4 tc_s4 tc4 4k
btc5 tc_s5 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc5,vssa)-0.5*v(vddd,vssa))))
rtc5 tc_s5 tc5 4k
btc6 tc_s6 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tc6,vssa)-0.5*v(vddd,vssa))))
rtc6 tc_s6 tc6 4k
btp0 tp_s0 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp0,vssa)-0.5*v(vddd,vssa))))
rtp0 tp_s0 tp0 4k
btp1 tp_s1 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp1,vssa)-0.5*v(vddd,vssa))))
rtp1 tp_s1 tp1 4k
btp2 tp_s2 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp2,vssa)-0.5*v(vddd,vssa))))
rtp2 tp_s2 tp2 4k
btp3 tp_s3 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp3,vssa)-0.5*v(vddd,vssa))))
rtp3 tp_s3 tp3 4k
btp4 tp_s4 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp4,vssa)-0.5*v(vddd,vssa))))
rtp4 tp_s4 tp4 4k
btp5 tp_s5 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp5,vssa)-0.5*v(vddd,vssa))))
rtp5 tp_s5 tp5 4k
btp6 tp_s6 vssa v=v(vdda,vssa)*(0.5+0.5*tanh(40*(v(l_tp6,vssa)-0.5*v(vddd,vssa))))
rtp6 tp_s6 tp6 4k
.ends trim_shifters
