* comparator: preamplifier, output offset storage and StrongARM latch
* the column feeds the two stages from separate supply straps, so their energy is read apart

.subckt comparator_split in_sig in_dac dec az az_b en clk_cmp vbn vdda_amp vdda_latch vddd vssa
xpre in_sig in_dac outp outn az az_b en vbn vdda_amp vssa preamp

* coupling capacitors, 3.7 um square (21 fF), about five times the latch input node,
* so 0.8 of the preamplifier swing reaches the latch while the load on outp stays
* near 4 fF; the bottom plate sits on the driven preamplifier side
xcp cmp_p outp cap_cmim w=3.7u l=3.7u m=1
xcn cmp_n outn cap_cmim w=3.7u l=3.7u m=1

* estimated wire loads between the two cells
xwp outp vssa cparasitic c=2f
xwn outn vssa cparasitic c=2f
xwcp cmp_p vssa cparasitic c=2f
xwcn cmp_n vssa cparasitic c=2f

xsa cmp_p cmp_n clk_cmp az az_b dec vdda_latch vddd vssa strongarm
.ends comparator_split

.subckt comparator in_sig in_dac dec az az_b en clk_cmp vbn vdda vddd vssa
xcmp in_sig in_dac dec az az_b en clk_cmp vbn vdda vdda vddd vssa comparator_split
.ends comparator
