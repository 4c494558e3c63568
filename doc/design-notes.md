# Design notes

Each entry is a design failure met while building the column, with its cause and the fix that was taken. Figures name the bench and corner that showed them.

## c-ciDAC

### Switch above the cascode made the charge depend on the node voltage
The first ci-cell followed the plan's order, with the switch on the output node and the cascode under it. The node between them charges to the output level in every firing and falls back to the cs level in every reset. On the coarse path that parasitic charge changes with xc by about 2 % a step, eight times the budget for the coarse step spread. No simulation was needed to reject it.

### Cascode on the node, switches under it: the switch node crept up
The cascode drain was then placed on the output node, with select and inject switches between the cascode source and cs. Between firings the cascode kept charging the switch node through subthreshold current. In the cidac bench at tt that node rose from 0.44 V after a firing to 0.72 V two microseconds later, and the first coarse step came out 35 % short of the later ones. The fix is a switched cascode gate. cs is now the cascode source itself, and the gate is driven to vb_pd through two series pass devices (inject and select) or held at vssa. Nothing floats between the node and cs, and an off cascode has its gate at the rail. The coarse step spread fell to 0.19 % at tt (cidac bench, tight tolerances).

### Idle cascodes leaked too much at ff, 70 C
A 0.5/4 um NMOS with its gate at vssa leaks 0.17 pA at ff, 70 C, which is 34 pA on xd for 207 units. A 0.25/8 um device of the same area leaks 32 fA (0.07 pA for the PMOS), so the cascodes are now 0.25/8 um. The gate area, and so the matching, is unchanged.

### Multipliers on the cell instances were ignored
ngspice applies an m on a subcircuit instance only to elements that carry no m of their own. xschem writes m=1 on every device, so every weighted cell simulated as a unit cell and the trim banks moved the coarse step by 1 % instead of 14 %. The ci-cell devices now carry no m (their format leaves it out), and the pedestal uses three trim_bank instances instead of one with m=3.

### Reset and inject changed on the same clock edge
The sequencer ends rst_cs on the rising edge at which an injection starts, because it has no earlier edge. A reset still on while the cascode opens would take charge from the node into vssa. A series device on inj in each cell's reset path was tried first, but in the column run it isolated the reset transistor just as that one opened, so its whole channel charge landed on cs. cs started each firing 137 mV below vssa, and the pull-down steps came out 35 % larger than the pull-up steps. The series device is gone. The column's inject window is derived from rst_cs_b, so it opens some nanoseconds after the resets have opened, and the reset transistors are the smallest devices (0.15/0.45 um). The pull-down and pull-up steps then agree within 1 % in the cidac bench, and the fine steps of the column run at tt lie between 0.405 and 0.419 mV a unit.

### Coarse-to-fine ratio moved with the inject window
With the coarse and pedestal cells scaled to their MIM alone, the shorter inject window made the coarse step 124 fine LSB instead of 112 (cidac bench at tt, 265 ns pulses), because their cs nodes also carry the trim banks and so charged more slowly than a fine unit. Both cells are now scaled with their whole cs node (52 and 119 units), so every cell has the same current for its capacitance, and the cidac bench reads 113 LSB for the coarse step and 119 LSB for the pedestal at tt.

### Trim units too small for the coarse charge
With 0.22/0.45 um units the coarse trim reached 7 % each way against the 12 % needed (cidac bench, tt). The unit is now 0.3/0.5 um, about 0.7 fF more when on, and the coarse cs was reduced to 34 units so that one code is 0.27 % of the step. The trim then spans -13.9 % to +13.7 % and the pedestal trim 0.33 LSB a code.

### The xd swing budget ignored the coupling from in_dac
The plan allows xd 0.35 V of swing. xd also follows in_dac through cser_d with a ratio of about 0.4, so a full-scale input adds about 0.17 V to the pedestal and fine steps. The cidac bench sees 0.55 V with pedestal trim 127 and eight coarse steps. The swing itself does no harm as long as the pull-down cascodes stay saturated, so the project row now bounds the lowest xd against vb_pd instead (354 mV of margin at tt).

### Bench hold switch could not pass vcm
The cidac bench first held in_dac with an NMOS switch, which cannot pass vcm = vdda - 0.25 V. in_dac then started 220 mV high. The bench now uses a transmission gate.

### Simulator tolerance hid the coarse spread
With reltol = 1e-4 a node at 1.5 V is resolved to about 150 uV, which is 0.3 % of a 50 mV coarse step. The cidac bench runs with reltol = 1e-5 and vntol = 1e-7.

### Injection ran into the strobe
The first column run fired every cell for the whole clock-high half, so the charge transfer was still in its logarithmic tail when the latch strobed at the falling edge. Twelve percent of a coarse step arrived in the last 250 ns, the preamplifier was still recovering from the clipped state at the strobe, and a coarse decision came out wrong 15 LSB from the input (column run at tt). The 1 MHz clock offers no earlier edge, so the column now makes its own inject window. rst_cs_b rises exactly when an injection starts, a starved inverter on a MIM delays it, and a nand passes each inject line only until the delayed copy arrives. The window is 264 ns at tt, which leaves the preamplifier about 240 ns after the last charge has moved. The cells' charge is smaller for the shorter transfer, so vb_pd rose from 0.90 V to 0.98 V.

## Sequencer

### A clock through an unknown band is counted twice
The whole-column run first placed the conversion one or two cycles off and skipped coarse strobes. The adc_bridge that feeds the clock into d_cosim had separate low and high thresholds, so every slow edge passed through an unknown state, and Icarus takes both 0 to x and x to 1 as rising edges. A small test deck with 50 ns clock edges showed code_valid at 30.5 us instead of 57.5 us. Every bridge into the sequencer now has one threshold at half of vddd, and the same deck then gives the expected times.

### xu reset opens half a cycle early
The xu reset opens at the falling edge of cycle 1 instead of the rising edge of cycle 2. Opening it on the edge of the first lift firing would lose part of the lift charge through the reset switch.

## Comparator

### Set-reset latch at its balance point in power-down
The first powerdown run at ff, 70 C drew 11.6 uA from vdda. The operating point had settled the latch's NOR pair at its balance point, both outputs at 0.80 V, and in power-down nothing moves it away. A small PMOS now sets q while az_b is low, which holds in auto-zero and in power-down, where both az lines fall with the headered rail. At ff that read 0.13 nA, but at tt the operating point landed in the other state, where the PMOS fought the NOR pull-down and drew 14 uA. An NMOS on az_b in series with the pull-down of q now cuts that path, so the PMOS sets the latch instead of fighting it. The bench then reads 0.13 nA at ff and 30 nA at tt, and the comparator bench's trip point (1.20 LSB) and recovery (no error) are unchanged at tt.

## Level shifter and sampling switch

### Shifter too weak at the worst supply pair
With 1 um pull-downs against 0.3/1 um latch PMOS the shifter flipped only down to vddd = 0.9 V, and took 57 ns at ss with vdda 1.95 V. The pull-downs are now 2 um wide and the latch PMOS 2 um long, which leaves 0.28 V of margin on vddd.

### Thin-oxide input inverter leaked
An lv NMOS leaks about 1 nA/um at ff, 70 C. The input inverter of the shifter uses hv devices on vddd, which leak 3 to 6 pA.

### Sampling switch injection
A 1 um PMOS with a 0.5 um NMOS injected +0.35 to +1.0 mV onto in_sig. A 0.5 um PMOS with a 1 um NMOS brings it to -0.04 to -0.17 mV.

### Power-down checks and tolerances
Off-header shifters in the main level_shifter deck made the operating point fail at ss, and ngspice silently fell back to a transient start, which showed a false 36 pA. The power-down check moved to its own deck (level_shifter_pd). In the sample_tg deck, reltol = 1e-6 and abstol = 1e-16 made the ss operating point fail in the same way, and the default tolerances give the same figures to four digits at tt and ff.
