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

### The window opened before the pull-down resets had released
The window started from rst_cs_b, the fast output of the rst_cs level shifter, while the 298 pull-down reset gates hang on rst_cs, its slow output, which waits for the shifter's 0.3/2 um latch PMOS. With the real loads at ss, 1.65 V, -20 C, rst_cs_b crossed 50 % 1.8 ns after the input edge and rst_cs 7.3 ns after it, and a pull-down unit that fires before its reset has opened loses part of its charge into vssa. The window now starts from a nor of rst_cs and the inverse of rst_cs_b, so it opens only after both reset edges. At tt, 27 C and fixed lines and trims the column's codes moved by up to 7 codes at full scale with this change and the solver settings of the next section together (column probe runs, 2026-12-21).

### Coarse-to-fine ratio moved with the inject window
With the coarse and pedestal cells scaled to their MIM alone, the shorter inject window made the coarse step 124 fine LSB instead of 112 (cidac bench at tt, 265 ns pulses), because their cs nodes also carry the trim banks and so charged more slowly than a fine unit. Both cells are now scaled with their whole cs node (52 and 119 units), so every cell has the same current for its capacitance, and the cidac bench reads 113 LSB for the coarse step and 119 LSB for the pedestal at tt.

### Trim units too small for the coarse charge
With 0.22/0.45 um units the coarse trim reached 7 % each way against the 12 % needed (cidac bench, tt). The unit is now 0.3/0.5 um, about 0.7 fF more when on, and the coarse cs was reduced to 34 units so that one code is 0.27 % of the step. The trim then spans -13.9 % to +13.7 % and the pedestal trim 0.33 LSB a code.

### The xd swing budget ignored the coupling from in_dac
The plan allows xd 0.35 V of swing. xd also follows in_dac through cser_d with a ratio of about 0.4, so a full-scale input adds about 0.17 V to the pedestal and fine steps. The cidac bench sees 0.55 V with pedestal trim 127 and eight coarse steps. The swing itself does no harm as long as the pull-down cascodes stay saturated, so the project row now bounds the lowest xd against vb_pd instead (354 mV of margin at tt).

### Bench hold switch could not pass vcm
The cidac bench first held in_dac with an NMOS switch, which cannot pass vcm = vdda - 0.25 V. in_dac then started 220 mV high. The bench now uses a transmission gate.

### Simulator tolerance hid the coarse spread
With reltol = 1e-4 a node at 1.5 V is resolved to about 150 uV, which is 0.3 % of a 50 mV coarse step. The cidac bench runs with reltol = 1e-5 and vntol = 1e-7. On the column's control path the same holds for the fine weights: a deck of the column at tt that fires the units and the 32 and 64 cells after the xu lift took 385 s of CPU at reltol 1e-4 against 723 s at 1e-5, but moved the weights by up to 0.17 % (pull-down 64 at 66.89 against 67.01 units), which is 0.1 unit of the 64 cell, the whole tolerance of the fine-weight row.

The cidac bench's steps at reltol 1e-5 are themselves good to about 0.1 to 0.3 %. The bench's front at ss, -20 C (runs of 2026-12-21, lines and trims of the clean-clone run at commit e04289f) read the pull-down unit 0.335 % smaller at reltol 1e-6 than at 1e-5, the pull-up unit 0.145 %, and the 32 cells 0.084 and 0.071 %, and took 378 against 213 s of CPU. The model deck's steps moved by 0.05 to 0.08 % between the same two settings. The rows with a 0.1 % tolerance on a unit charge (cidac_window_delay) or 0.1 unit on a weight measured in units (cidac_fine_weights) are therefore at the edge of what the bench resolves at 1e-5, and 1e-6 would take the bench from about 35 to about 60 min a corner; the tolerance was not changed.

### Seven-digit measures hid the unit step
The cidac bench first read in_dac at the end of each slot with `meas ... find`, and took the figures from the log. A measure prints seven significant digits, which is 1 uV on in_dac at 1.55 V, or 0.2 % of a unit step, and its stored value carries the same rounding. The unit steps of the first runs came out as 473 and 474 uV exactly. The bench now measures in_dac against its own level before the first firing (a `let` vector), which resolves a step to better than 1 nV.

### Injection ran into the strobe
The first column run fired every cell for the whole clock-high half, so the charge transfer was still in its logarithmic tail when the latch strobed at the falling edge. Twelve percent of a coarse step arrived in the last 250 ns, the preamplifier was still recovering from the clipped state at the strobe, and a coarse decision came out wrong 15 LSB from the input (column run at tt). The 1 MHz clock offers no earlier edge, so the column now makes its own inject window. rst_cs_b rises exactly when an injection starts, a starved inverter on a MIM delays it, and a nand passes each inject line only until the delayed copy arrives. The window is 264 ns at tt, which leaves the preamplifier about 240 ns after the last charge has moved. The cells' charge is smaller for the shorter transfer, so vb_pd rose from 0.90 V to 0.98 V.

### Wire loads that ignored the weight
The wire loads inside the ci-cells were fixed capacitors, which an m on the instance does not multiply, so the 16, 32 and 64 cells delivered 15.3, 30.4 and 60.6 unit charges at tt. Each load is now written as a multiple of the cell's weight parameter, and every cell is instantiated with m and weight equal. The cidac bench now reads 15.98, 31.91 and 63.64 pull-down units at tt (with a fixed 265 ns pulse), and it takes the LSB from the unit cell. The remaining shortfall of the 32 and 64 cells comes from vb_pd sagging on its 10 kOhm line while a large cell's cascode gates charge: a 1 kOhm line gave 31.99 and 63.95.

### Unit capacitors on a floating node leaked in the solver
With all 2087 capacitors of the array written as unit instances, the 55 mOhm series resistors inside the kit's cap_cmim made the solver's rounding act as a leak on the floating nodes. A floating in_dac drifted 605 uV in 7 us against 2 uV with grouped capacitors, and a pull-down unit read 0.79 mV in the cidac bench at tt. The cs capacitors of every weight stay unit instances, where matching matters, and the series, node and dummy capacitors are groups with m. That is 332 instances with the same port capacitances. Over 40 seeds a 64-unit weight reads 0.071 % and a single m=64 instance 0.71 %.

### The droop walk never reset cs
The droop bench fired the coarse cell repeatedly without resetting its cs, so its full-scale walk was the pedestal plus one coarse step. It now resets cs between firings and reaches full scale, and the droop at ff, 70 C rose from 178 uV to 236 uV (limit 488 uV).

### The shorter window moved the coarse and pull-up ratios
With the reference-timed window (about 180 ns at tt) in place of a 265 ns pulse, the coarse step spread over eight firings rose to 0.29 % at tt and 0.61 % at ff, and the fine pull-up 32 fell 3.6 % short of the pull-down 32 at tt with vb_pu at vdda - 1.2 V. In the cidac bench vb_pu at vdda - 1.22 V gives -0.16 % at tt. The same line in the column run at tt, 27 C moved the codes to 2.35 LSB from their line, against 1.25 LSB at vdda - 1.2 V, so the column keeps vdda - 1.2 V until the model's calibration sets both bias lines. The coarse spread waits for the same calibration and stays in signoff/pending.

### Window started before the pull-down resets had opened
The rst_cs shifter has a fast output (rst_cs_b, which releases the pull-up resets) and a slow one (rst_cs, which waits for the weak latch PMOS and releases the 298 pull-down reset gates). At ss, 1.65 V, -20 C they cross 50 % 1.8 ns and 7.3 ns after the input edge. The window started from rst_cs_b, so a pull-down cell could fire while its reset was still on and take extra charge from xd into vssa (1.7 % for a unit whose fire_b falls 4.5 ns after the edge, 31 % at 3.0 ns). The cidac bench drove every control from ideal sources with simultaneous edges and could not show it. The window now starts from a NOR of rst_cs and the inverse of rst_cs_b, and the cidac bench fires the cells through the column subcircuit, from scripted logic levels with the bridges' 0.2 ns edges through the column's shifters, window and inject gates, as the block runs of the column bench do (until commit 8c10661 these edges passed through stand-ins for the sequencer's output cells).

The bench checks the fix with a copy of the column in which the window's start passes through a further delay (an inverter, rhigh and a MIM, and a second inverter). Every charge fell when the window started later, the pull-ups most:

| corner | extra delay | pull-down 1 | pull-up 1 | pull-down 32 | pull-up 32 |
|---|---|---|---|---|---|
| ss, 1.65 V, -20 C | 12.4 ns | -0.09 % | -0.30 % | -0.09 % | -0.13 % |
| ff, 1.95 V, 70 C | 10.9 ns | -0.20 % | -0.81 % | -0.18 % | -0.31 % |

So the charge still depends on the time from the reset edges to the window's start, by more than the 0.1 % that the window-delay row allows, and the row stands in signoff/pending.

A second look, at ss, 1.65 V, -20 C, on the bench's own decks cut to the front (8.95 us), with the lines and trims of the clean-clone run at commit e04289f (runs of 2026-12-21):

- The shift is not the solver's. At reltol 1e-6 the delayed copy read -0.23 % (pull-down 1), -0.42 % (pull-up 1), -0.07 % and -0.11 % (the 32 cells), against -0.39, -0.41, -0.09 and -0.13 % at the bench's 1e-5.
- A shorter delay of 4.2 ns (rhigh 0.5 um long) moved the four charges by +0.067, -0.081, -0.027 and -0.039 %, within the row's 0.1 %; the 12.4 ns of the bench moved them by 0.39 to 0.41 % for the units.
- The pull-down resets are off when the window opens: rst_cs has fallen to 6 mV when the cell's gate starts to rise, and the cs node of the unit cell sits at -13.95 mV (the reset gate's kick) at the window's start in both runs, within 0.03 mV.
- The delayed window is 1.0 ns shorter (179.95 against 180.96 ns at its 50 % points). The timing capacitor of the window starts 5 mV lower, because the start edge from the delay chain, slower than the NOR's, kicks it differently; at about 6.4 mV/ns of ramp that is the 1 ns. At the window's end a unit cell's cs node climbs 0.2 mV/ns, so the shorter window accounts for about 0.05 % of the charge.
- The rest forms in the first 10 ns of the window: aligned on the window's start, the delayed unit cell's cs node is 2.1 mV behind from 9 ns after the start and only catches up in part over the window (1.1 mV behind at its end, 1.4 mV after the close), while its gate, vb_pd and the inputs of its inject gate match within 0.1 mV from 9 ns on. What holds the cell back in those first nanoseconds was not found.

So the delayed copy does not change the start alone: it also shortens the window and changes how the cell starts, and a comparison that moves the start and nothing else is not built. The row stays pending (second attempt).

A third look (runs of 2026-12-21 outside signoff, on the bench's front cut to 8.95 us, at the lines of the column bench's bias runs at ss, -20 C and ff, 70 C in the clean-clone run of .ci/run at commit 8c10661: vb_pd 1.1524 and 0.9385 V, vb_pu 0.3423 and 0.8605 V) compared two copies of the column that carry the same delay devices and differ only in the node that starts the window, so that the two decks are alike but for the start. Each charge was read two ways: as the bench reads it, an in_dac step, and as the swing of the cell's own cs node over its window, which is the cell's charge over its cs capacitance. The figures are the late copy against the early one, in %:

| copy | corner, reltol | start later by | window | in_dac: pd1, pu1, pd32, pu32 | cs swing: pd1, pu1, pd32, pu32 |
|---|---|---|---|---|---|
| the bench's delay | ss, 1e-5 | 12.5 ns | 0.8 ns shorter | -0.19, -0.17, -0.03, -0.07 | -0.05, -0.08, -0.03, -0.04 |
| the bench's delay | ss, 1e-6 | 12.5 ns | 0.9 ns shorter | -0.09, +0.06, -0.05, -0.09 | -0.04, -0.05, -0.04, -0.05 |
| the bench's delay | ff, 1e-5 | 10.7 ns | 2.0 ns shorter | +0.11, -0.14, -0.14, -0.27 | -0.08, -0.08, -0.10, -0.15 |
| the bench's delay | ff, 1e-6 | 10.8 ns | 2.0 ns shorter | -0.47, -0.30, -0.15, -0.27 | -0.10, -0.14, -0.11, -0.14 |
| edge restored by two inverters in both copies | ss, 1e-5 | 7.9 ns | 0.3 ns longer | -0.23, -0.19, -0.01, 0.00 | -0.26, -0.13, -0.01, 0.00 |
| edge restored | ss, 1e-6 | 7.9 ns | 0.2 ns longer | -0.03, -0.23, +0.01, +0.02 | -0.05, -0.03, +0.01, +0.01 |
| edge restored | ff, 1e-5 | 8.7 ns | 1.1 ns shorter | +0.11, -0.69, -0.10, -0.19 | -0.25, -0.17, -0.08, -0.09 |
| edge restored | ff, 1e-6 | 8.7 ns | 1.1 ns shorter | -0.06, -0.22, -0.09, -0.16 | -0.09, -0.08, -0.06, -0.08 |

Three things follow. A reference taken from the main deck, as the bench takes it, differs from the late copy in more than the start: with matched copies the bench's own delay moves the charges at ss by at most 0.09 % at 1e-6, against the 0.34 % the bench reads at ss in the clean-clone run at commit 8c10661. At reltol 1e-5 a unit charge scatters by 0.1 to 0.25 % between two decks, whichever way it is read, and an in_dac unit step of 470 uV lies within about 0.3 % of the Newton tolerance even at 1e-6 (reltol times in_dac, about 1.4 to 1.7 uV), so only the cs swing at 1e-6 resolves the row's 0.1 % on a unit. And the bench's delay shortens the window, by 0.9 ns at ss and 2.0 ns at ff, which at ff alone takes about 0.1 % from every charge. With the edge restored and at 1e-6, every cell's cs swing moved by at most 0.05 % at ss and 0.09 % at ff for a start 7.9 and 8.7 ns later (short of the 10 ns that the row asks for, because the restoring inverters sharpen the delayed edge), while the window at ff was still 1.1 ns shorter, so none of these runs shows a dependence of the charge on the time from the reset edges beyond the row's 0.1 %. The in_dac steps of the pull-up cells still moved by 0.22 % (unit, both corners) and 0.16 % (32 cell, ff), against 0.08 % on their cs nodes, and that difference was not traced.

The bench was not changed: the comparison that these runs support (matched copies with the edge restored, at reltol 1e-6, each charge read at its cell) costs two front decks of about 6 min of CPU each at ss and ff, about 9 min more a job than the present single late deck at 1e-5, and it reads the charge in a way that the bench's other rows do not. The row stays pending with the bench's figure (third attempt).

### Fine weights on the column's path
On the column's path the cidac bench reads the 64 cells 0.55 to 0.73 unit short of 64 units (pull-down 63.56, 63.46 and 63.35, pull-up 63.27, 63.41 and 63.35 at tt, ss and ff) and the 32 cells 0.08 to 0.21 unit short, against the 0.1 unit that the fine-weight row allows.

The unit step on in_dac depends on where in_dac sits. In the bench's front, right after the xu lift with in_dac at the auto-zero level, a unit step is 473 uV at ss and 475 to 479 uV at ff, while the 32 cells fired from the same level give 491 uV a unit. After a reset and the two pull-up groups, with in_dac about 84 mV higher, the unit steps are 502 to 506 uV. The preamplifier's input is the likely cause. With in_sig at vcm the preamplifier is in its linear range only while in_dac is within some millivolts of in_sig, and there its gain multiplies the input device's gate-drain capacitance onto in_dac. This was not simulated separately. The figures read every weight as a ratio of in_dac steps, so a weight that moves in_dac by 32 mV carries this nonlinearity, and the row cannot tell it from a line sag. A bench that holds in_sig far from in_dac while it fires the weights would keep the preamplifier saturated and read the charge alone. That bench is not built.

One attempt was made on the decoupling, in a short deck at tt that fires the units, the 32 cells and the 64 cells once each after the lift. With the column's 0.6 pF a line the 64 cells read 2.0105 (pull-down) and 2.0096 (pull-up) times the 32 cells, and with 3.0 pF a line (45 um square) 1.9998 and 2.0021, so the stiffer line moved the 64 cell by about 0.5 % against the 32 cell. That deck's unit steps are the front's low ones, and its weights in units (67.0 and 66.3 for the pull-down 64) do not carry over to the row. The larger decoupling was not run through the bench, and the column keeps 0.6 pF. The row stands in signoff/pending.

A second attempt tested the preamplifier as the cause. The bench's main deck of the clean-clone run at commit 5ace2f3 at each corner, cut at 33.5 us after the last fine weight, ran once as it is and once with vcm, and with it in_sig through the closed sampling switch, stepped 300 mV down at 4.7 us, after auto-zero has opened. in_sig then sits about 300 mV below in_dac through every fine firing, so the input pair is far from balance; its internal nodes were not saved. Runs of 2026-12-21 outside signoff, reltol 1e-5 as in the bench, about 700 s of CPU each:

| corner | worst weight error (units) | pull-down 64, pull-up 64 (units) | pull-down 32, pull-up 32 (units) |
|---|---|---|---|
| tt, as in the bench | 0.790 | 63.29, 63.21 | 31.79, 31.77 |
| tt, in_sig 300 mV below | 0.748 | 63.31, 63.25 | 31.80, 31.78 |
| ss, as in the bench | 0.690 | 63.31, 63.32 | 31.79, 31.79 |
| ss, in_sig 300 mV below | 0.739 | 63.26, 63.38 | 31.76, 31.81 |
| ff, as in the bench | 0.813 | 63.19, 63.37 | 31.75, 31.88 |
| ff, in_sig 300 mV below | 0.982 | 63.47, 63.02 | 31.88, 31.69 |

With the preamplifier held off balance the 64 cells still read 0.5 to 1.0 unit short, and the 32 cells 0.1 to 0.3 unit short, so the shortfall is in the charges and not in the bench's reading of them. The preamplifier's state moved the pull-down against the pull-up unit by 0.5 % at ff and by under 0.1 % at tt and ss. The shortfall grows with the weight (about 0.6 % of the 32 cells and 1.1 % of the 64 cells), which fits the kick of each cell's gate charge on its bias line (Bias-line condition, below) better than a reading error. The row stands in signoff/pending (second attempt).

A third attempt tested the bias lines. The same cut decks ran with each line made stiff: at tt and ff, 1 mOhm in place of the 10 kOhm source resistance. At ss the operating point failed with 1 mOhm and with 10 Ohm, so there the lines kept 10 kOhm with 1 nF beside the column's 0.6 pF. A firing's gate charge then moves a line by microvolts. Runs of 2026-12-21 outside signoff, about 650 to 710 s of CPU each:

| corner | worst weight error (units) | pull-down 64, pull-up 64 (units) | pull-down 32, pull-up 32 (units) |
|---|---|---|---|
| tt, stiff lines | 0.242 | 63.84, 63.76 | 31.95, 31.90 |
| ss, stiff lines | 0.259 | 63.74, 63.83 | 31.92, 31.94 |
| ff, stiff lines | 0.378 | 63.62, 63.83 | 31.86, 31.94 |

The kick on a line of 10 kOhm with 0.6 pF therefore takes about 0.4 to 0.55 unit from each 64 cell, some two thirds of the shortfall. A stiffer line or less gate charge a unit would be the cure in the circuit. The 0.2 to 0.4 unit that remains with stiff lines is another effect, which was not traced; the swing of xd or xu during the cell's own firing is a candidate. The row stands in signoff/pending (third attempt).

### Bias-line condition
The ci-cell switches sit in the cascode's gate, not under the cascode as in the specification's block list, for the reason given in "Cascode on the node, switches under it". Every firing therefore charges the cascode gates of its cells from vb_pd or vb_pu, about 6.3 fF a unit, and the fine weights hold only for a stated line. The figures of the cidac and column benches hold for a source impedance of 10 kOhm a column on each line with 0.6 pF of local decoupling a column (xdecap_pd and xdecap_pu). At tt the cidac bench fires the units and the 64 cells after a reset of every node at three source impedances, with the same decoupling (clean-clone run of .ci/run at commit 8c10661, 2026-12-21):

| source impedance a column | pull-down 64 (units) | pull-up 64 (units) |
|---|---|---|
| 1 kOhm | 67.25 | 67.24 |
| 10 kOhm | 66.88 | 66.74 |
| 100 kOhm | 52.67 | 53.31 |

The units are each section's own unit steps, taken with in_dac at the auto-zero level, which read about 5 % low (see "Fine weights on the column's path"), so only the ratios between the rows carry over. A 1 kOhm line gives the 64 cells 0.6 to 0.8 % more charge than the 10 kOhm line, and a 100 kOhm line takes 20 to 21 % from them.

### Run time of the cidac bench on the column's path
On ideal controls the cidac bench took 21.8 min of CPU at tt and 28.8 min at ff, and the run at ss was stopped by the bench's 40 min time-out on a busy machine, with 13.7 min of CPU counted, which does not include the ngspice process that was stopped (runs of 2026-12-21 at commit eb79f74). On the column's path it takes 104.8 min at tt, 106.2 min at ss and 99.1 min at ff (1 h 40 min to 1 h 47 min of wall time on a machine shared with other runs). The bias run is unchanged (about 7 min, and 13 min where the second bias run refines the lines). The main run fires 57 times after the lift (67 at tt with the line-impedance sweep) through the whole column at reltol 1e-5 and the column run's chgtol 1e-16, and every firing opens the window, switches about 300 reset gates and shifts a dozen control lines, which takes about 1,000 timepoints of about 780 PSP devices. The short deck of the window-delay comparison adds about 15 min at ss and ff. The cidac decks now take the column run's 100 ns step limit, while the bias run, which the column bench shares, still runs `tran 2n` from the shared control head. The run time stands in signoff/pending. With the default chgtol, the static trim view and no output cells, the bench took 28.0, 26.6 and 25.3 min of CPU at tt, ss and ff in the clean-clone run of .ci/run at commit 5ace2f3.

## Inject window

### A starved inverter followed the corners by a factor of three
The first cut's window was a starved inverter charging an 11 um MIM, 264 ns at tt, 152 ns at ff and -20 C and 456 ns at ss and 70 C, and its slow ramp through the next inverter cost about 1.5 pJ a window. The window is now timed from the tail reference on vbn. A ramp capacitor is precharged to vdda in the reset half and discharged by a 0.72/2 um copy of the 2/2 um bias diode, so its current does not follow the process corner, and the window ends when the ramp crosses the threshold of a long (0.3/4 um) inverter, which draws little crowbar current on the slow ramp. A stand-alone deck of the cell with 66 fF on win gave 145 to 218 ns over tt, ss and ff, -20, 27 and 70 C and vdda 1.65 and 1.95 V, 181 ns at tt.

### A window that closed in 2 ns stopped the column transient
Two windows with a 1.5 to 2 ns falling edge on win (one with a latch on nA nodes, one fully static) stopped the column run with "timestep too small" at the close of a window, at the first one with trtol 7 and within the first twelve cycles with trtol 1 (tt, 27 C). The first cut's slow window had passed the same points, and so did the static window once its output pull-down was made weak (0.3/3 um), so that win falls in about 20 ns. A slow close also turns the 400 or so cascode gates of a firing off gently. The cell current is deep in its logarithmic tail at that point, so the slower edge moves the charge by little, and the cidac bench takes every figure with the same window.

### The window followed the temperature the wrong way
The first reference-timed window is about 180 ns at tt and grows to 203 ns at ss, 70 C, where the preamplifier's tau is 109 ns, so only 2.66 taus are left before the strobe (window bench) against the 3 that the project row asks. A second design, whose reference copy is three times the diode's length so that its current rises 9 % from 27 to 70 C, and whose timing capacitance is the detector's own gate, read 156 to 197 ns, 3.07 taus at ss, 70 C and 0.28 pJ a window in the window bench. It holds its detector node by charge during the window and has not been run in the column yet, so the first design stays in place and the row stays in signoff/pending.

### The comparator stopped on its bias node at ff
With the residue steps spread over the window, the comparator bench at ff stopped with "timestep too small" at vbn_ref on a strobe near the trip point. The bench's diode node now has 150 fF, as the column's bias line has, and steps of 0.5, 1 and 2 ns all pass.

## Column supply

### Headered rails without enough decoupling
The column's vdda is split into five straps (preamplifier, latch, level shifters, window, ci-cells), each with its own power-down header, so that the column bench can read each branch's energy. The first split gave the window rail a 2/0.5 um header and no decoupling, and the ci-cell rail a 10/0.5 um header and 0.29 pF. A window closing on the xu lift pulls 127 pull-up cascode gates, about 0.8 pF, from vb_pu to the ci-cell rail within a few nanoseconds, and the window's own output stage charges about 66 fF. The window rail now has a 4/0.5 um header and 0.15 pF, and the ci-cell rail a 20/0.5 um header and 1 pF. With these rails alone the column run still stopped at a window's close (tt, 27 C), which the slow close of the window cured (see Inject window).

## Column run

### Sparse 1.3 stalled at -20 C
At tt and ss, -20 C, the column run spent most of its time factorizing the matrix. In the column deck at ss, -20 C, the first 200 ns took 138 s, of which 112 s went into factorization (about 60 ms each, against about 1 ms at 27 C). KLU factorizes the same 200 ns in 0.9 s. The column bench now solves with KLU. At tt, 27 C, KLU took about 15 % more Newton iterations than Sparse for the same timepoints (the first 60 us). With KLU the operating point at tt, 70 C failed dynamic gmin, true gmin and source stepping, all of which Sparse had passed. A 1 fS shunt on every node (option rshunt) lets dynamic gmin stepping converge there. It draws about 1 fA at 1 V, well below the 1 to 9 pA that the droop bench reads on the DAC nodes at ff, 70 C, but its effect on the codes was not run separately, and the droop bench runs without it.

### A step across the window's close was never recovered
Runs with trtol above 1, and every run at ss and tt, -20 C, stopped with "timestep too small" at the close of an inject window, most often the first close of the xu lift. The window closes about 200 ns after the rising edge, after a stretch in which little moves, so the step has grown to 10 to 25 ns when it reaches the close. A step that crosses the close takes the detector, the inject gates and the cascode gates of the firing cells through their transitions at once. When Newton fails on such a step it never recovers: every smaller retry fails as well, down to 1e-19 s, and the node that ngspice names is always the first node of the deck, which points to a solution that has become unusable everywhere. In the public ngspice source that was read (a stored copy, not checked against the installed ngspice 45 build), a compiled (OSDI) device takes its voltages from the last iterate and has no predictor, and the kit's PSP source has no limiting, so each retry starts from the failed iterate. Looser Newton tolerances, gmin 1e-9, a 1 nS shunt, 40 and 100 Newton iterations, trapezoidal integration, a 100 pF capacitor on the bench supply, Sparse in place of KLU and ideal capacitors in place of the kit's MIM cells all stopped at a close.

Until this release the bench ran with chgtol 1e-16 C, so that the small logic nodes limited the step before they flipped, and a 20 fF capacitor on the detector node a_b. That costs about 1,030 timepoints an injecting cycle against about 450 at the default chgtol. With the default chgtol, block runs of the column subcircuit (PWL-driven, no XSPICE device) stopped at the first or second close at tt, ss and ff. The circuit changes tried against it were: a lift of 15 or 64 units in place of 127 (stopped at the first and second close), a detector whose output is a nor of the first inverter's output and the inverted start, with 1 fF and with 30 fF on that inverter's output (stopped at ff, 70 C and at every corner), cascode gate pull-offs 3 um long instead of 0.5 um, so that a gate cannot switch inside one short step (40 firings passed at tt, but a run stopped at 10.2 us at ff, 70 C and at 24.2 us at ss, -20 C), and 4 pF of decoupling on vb_pd, vb_pu and the ci-cell rail (stopped at ss, -20 C). A 5 ns step limit passed.

The close lies within the 120 to 240 ns that the window_length row allows, so the column and block runs now place a breakpoint every 5 ns around it in every cycle that fires cells, and solve with the default chgtol. The bias run places them from 110 to 250 ns and times the close (50 % of win), and the model run and the transistor run then place them from 25 ns before the earliest close to 20 ns after the latest. Each breakpoint starts the integration again at first order with a short step, so no step near the close is longer than about 2 ns. A column-subcircuit run of 40 firings (lift, coarse, pedestal and every fine weight) passed with these breakpoints at tt, 27 C, ss, -20 C and ff, 70 C, where every earlier variant had stopped. On the circuit of the previous release, at the same lines and trims, the default chgtol with the breakpoints moved the codes by at most one at tt, 27 C and by two (one code) at ss, -20 C against chgtol 1e-16, and took 2.1 times fewer Newton iterations (README, run time). The transistor run of this release still stopped at the default chgtol at ss, -20 C, 10 ns after the clock edge that starts cycle 28, where the latch and its shifters switch while the step grows again after the edge. The transistor run therefore kept chgtol 1e-15, which the previous release had passed everywhere but at a window close, until it had breakpoints after the clock edges as well (The latch events at the default chgtol, below); the block runs, which strobe no latch, take the default. The transistor run also places a breakpoint every 1 ns for 60 ns after pd falls, where every header, rail and shifter of the column comes up at once and where inverter output cells had stopped the runs at ff (next sections).

The transistor run was also tried at reltol 1e-3, which takes 2.2 times fewer timepoints but moved the full-scale code at tt, 27 C by 9 codes against 1e-4 (965 against 974), so the bench keeps the sign-off's 1e-4.

### A quarter of every Newton iteration went to static shifters
The 14 trim bits hold still from power-up to the end of the transistor run, but their shifters and output cells (196 devices, about a quarter of those that every Newton iteration evaluates) were solved at every step. The trim shifters are now a block of their own (trim_shifters), and every run of the column subcircuit in the column and cidac benches takes a static view of it. The first view made each bit the shifter's switched rail or 0 behind 4 kOhm, read from the bit's logic level through a tanh so the source stays smooth where a bit changes, and the bits reach it without output cells. In the bias, model and cidac runs the codes change only while every node is reset. The shifters are the level_shifter cell, which the level_shifter bench judges, and the powerdown bench keeps them on transistors for their leakage. Probe runs of 2026-12-21 outside signoff, with seven or eight other simulations on the machine:

- The column bench's deck cut to its full-scale conversion (78.5 us) at tt, 27 C, at the lines and trims of the clean-clone run at commit 6bc37f6: a Newton iteration took 8.2 ms against 10.8 ms (92,388 against 91,769 iterations, code 972 in both).
- The bias and model runs at tt, 27 C: 352 s against 463 s of CPU. The lines moved by 0.05 and 0.08 mV, the unit steps by 0.05 % and 0.04 %, the coarse steps by 0.06 to 0.13 % and the pedestal step at trim code 127 by 0.32 %. The same model deck at reltol 1e-5, with only the view swapped for the shifters, read the pedestal step at code 127 0.34 % and the coarse step at code 127 0.13 % larger with the view, so these moves came from that first view and not from the solver; the view has since been replaced (next section).
- The cidac bench at tt (`signoff sim`, static view in its column decks, shifters on transistors in its bias run): 40.8 against 47.9 min of CPU. The coarse spread read 0.318 against 0.319 %, the pedestal 117.40 against 117.17 LSB, pu_pd -0.006 against +0.009 %, the xd floor 128.8 against 129.9 mV, and the fine weights moved by up to 0.09 unit (pu64 63.12 against 63.21), so fine_weight_error read 0.878 against 0.787 unit. The trim gates sit on the coarse and pedestal cells, not on xu, and no run has separated the view's share of these fine-weight moves from the solver's scatter; either way they are of the size of the 0.1 unit that the row allows.

### The static trim view read the pedestal 0.33 % high
The first static view (the shifter's rail or 0 from an ideal source behind 4 kOhm) read the pedestal step at trim code 127 0.34 % and the coarse step at code 127 0.13 % larger than the shifters on transistors in the model deck at tt, 27 C and reltol 1e-5. At reltol 1e-6 the same decks differed by 0.333 % and 0.134 %, so the difference came from the view and not from the solver. Each trim gate is a MOS capacitor on its cs node, and while a cell fires, its cs swing pulls the gate through the driver's output impedance, which the view's fixed 4 kOhm did not have (the shifter's output inverter reads 8.6 kOhm high and 5.2 kOhm low at DC, tt, 27 C). The view now sets each shifter's latch node q_b from the bit through the smooth ideal source and drives the trim bank through the shifter's own output inverter, the level_shifter cell's XMOP1 and XMON1 at the cell's sizes (a test compares them). In the model deck at reltol 1e-5 every step of the run read within 0.015 % of the shifters on transistors (pedestal at code 127 +0.015 %, coarse at 127 +0.012 %, units within 0.006 %; runs of 2026-12-21 at the lines of the 6bc37f6 run), with 28 devices in the view against the block's 140. The same comparison at ss, 1.65 V, -20 C and ff, 1.95 V, 70 C, on the model run's decks of the clean-clone run of .ci/run at commit 2d9ddfb with each corner's lines, both at reltol 1e-5, read every step within 0.013 % (ss) and 0.019 % (ff) of the shifters on transistors, and took 301 and 289 s of CPU against 367 and 349 s (runs of 2026-12-21 on a shared machine). The view was not compared at tt, -20 and 70 C, ss, 70 C or ff, -20 C.

### Output cells took a seventh of the transistor run
The sequencer's 18 remaining output cells (sg13g2_buf_1, 72 devices) were solved at every Newton iteration, although they stand only for whatever cells the flow will put there. The sequencer's outputs now reach the column's shifter inputs as the bridge's own edges, 0.2 ns, about a standard cell's output edge into a shifter, through 1 Ohm, and the block and cidac runs take their logic inputs with the same 0.2 ns edges. At tt, 27 C, at the lines and trims of the 6bc37f6 run, over three conversions (probe runs of 2026-12-21 with the first static trim view, five or six simulations on the machine): 1297 s of CPU with the output cells, 1107 s with the bridge's 0.2 ns edges and 1126 s with 1 ns edges; the codes were 13, 492 and 971 in all three, and the second conversion's energy 75.25, 75.15 and 75.03 pJ. Over the whole transistor run, at the same lines and trims and with the present trim view, the column bench of commit 8c10661 took 224,118 Newton iterations at tt, 27 C and 218,172 at ss, -20 C, against 241,311 and 226,616 with the output cells and the first view, with the same four codes at both points (`signoff sim` with the lines and trims put in after the calibration, 2026-12-21).

### The latch events at the default chgtol
The run at ss, -20 C that had stopped at the default chgtol 10 ns after the rising edge of cycle 28 met a latch and shifter event after the step had grown again following the clock ramp. The transistor run now places a breakpoint every 2 ns for 30 ns after each rising and each falling clock edge of cycles 0 to 28, and takes the default chgtol. On the same cut deck at tt, 27 C the default chgtol alone took 60,401 iterations (code 971), and with these breakpoints 65,354 (971), against 91,769 (972) at chgtol 1e-15. Each breakpoint restarts the step near 10 ps, so a 30 ns stretch holds about 45 points more than without them. A 5 ns spacing took 4 % fewer iterations in the whole transistor run at ss, -20 C with the same four codes (217,054 against 226,616), but it was run there alone, and the 2 ns spacing, which passed at all seven points, stays. trtol 20 in place of 7 took 20 % fewer iterations but moved the full-scale code by 4 with the static view and the default chgtol (968 against 972), so the run keeps trtol 7.

A saved run of the same deck shows where the points go. The rising edge of a coarse firing holds 192 points in its first 30 ns: the bridge ramp, the output cells, the inject and clk_cmp shifters, rst_cs_b, the rst_cs shifter's latch, clk_cmp falling and the latch's reset, rst_cs, the window start, the window and the fire gate switch one after the other from 5 to 16 ns, and each takes 10 to 15 points. The falling edge holds 168 in 40 ns (the strobe, the latch, rst_cs closing, the window start and the window's detector resetting), and the close about 80. These are the column's own sequential events, not solver settings.

### Where a Newton iteration goes
The column bench's transistor deck of the clean-clone run at commit 5ace2f3 at tt, 27 C, cut to its first conversion (78.5 us) and run alone on the machine with `rusage all` (2026-12-21), took 382 s of CPU for 60,279 Newton iterations (14,203 accepted and 2,700 rejected timepoints): 318.6 s loading the matrix (83 %), 27.9 s factorizing it (7 %), 8.5 s solving and 8.5 s in the truncation-error estimate. A Newton iteration costs about 6.3 ms, 5.3 ms of it in evaluating the devices. The kit's MIM capacitor is a 55 mOhm resistor and a capacitor model, not a compiled device, so most of the load is likely the column's 565 PSP transistors (and four in the bench), about 9 us each if they take all of it; no run split the load time by device. The matrix is not the lever: fewer transistors evaluated at each iteration, or fewer iterations, are.

### The operating point at tt, 70 C ran out of iterations
In the clean-clone run of .ci/run at commit 2ec7d2a the transistor run at tt, 70 C stopped at its operating point (dynamic gmin, true gmin and source stepping all failed), where probe runs at lines 0.05 mV away had converged. Its deck, run to the operating point alone at seven values of vb_pd from 0.9900 to 0.9914 V, failed at three of them with the default 100 Newton iterations and converged at all seven with 400 (option itl1), a limit on the solve and not a tolerance. The transistor run and the block runs now allow 400, and that run was stopped so that the whole of .ci/run could be run again on the repair. The same deck with the trim shifters on transistors converged at all seven lines with 100 iterations (run of 2026-12-21 after the clean-clone run at commit e04289f), so the fragility was first put down to the static view of the trim shifters. A later run of those decks at seven other lines from 0.9894 to 0.9922 V converged at all seven with 100 iterations and the first view, and with the present view (the shifter's own output inverter, above) at six of them, failing at 0.9894 V, where 400 converged. So no run has tied the fragility to the view or to the circuit, and the 400 stays a limit on the solve whose cause is not known (signoff/pending, operating-point-iterations).

### Inverter output cells stopped the run at ff
Before the output cells were taken out (Output cells took a seventh of the transistor run, above), sg13g2_inv_1 behind an inverting bridge in place of sg13g2_buf_1 would have saved 64 devices of the 32 cells then that every Newton iteration evaluates, and they ran at tt and ss, but at ff, -20 and 70 C the transistor run stopped 5 ns after pd falls ("trouble with node vddd"), also with a breakpoint every 1 ns there and with 9.6 pF on each bench supply node (probe runs of 2026-12-21). Earlier, inverters had stopped a run at tt, 27 C at a clock edge (108.5 us, chgtol 1e-15).

### Single-output shifters broke the operating point at ff, 70 C
Twenty-six level shifters drive a second output that no cell takes (the inverse of every inject line, of the 14 trim bits, of clk_cmp, of pd_h and of rst_cd_b), and the coarse and pedestal inject gates drive true outputs that no pull-up cell takes. A single-output copy of the shifter and a pull-down-only inject gate would have removed 60 hv devices, and the copy flipped within the shifter's own times at ss and at the four crossings, but with the buffer output cells the column's operating point at ff, 70 C then failed gmin and source stepping (probe run of 2026-12-21), so both stay as they were.

## Calibration

### The first aimed LSB came out 2 % small
The bias run fires a 32-unit pull-down and pull-up at two settings of each line and interpolates to the aimed unit step, and the model run then measures every step at the chosen lines. In the first version the bias run held in_dac with a bench switch and loaded it with one input device, while the model run had the preamplifier and its auto-zero switch on in_dac. At tt, 27 C the unit step of the model run came out 466.7 uV against the 475.5 uV aimed at, and alpha read 0.970 against the 0.951 that had been assumed from the codes of the first column run. The model then put the 489 mV input at code 1022, one code from clipping. Both runs now load in_dac alike, the aim uses alpha 0.970, and the column LSB is aimed at 505 uV, which puts 500 mV at about code 998 and leaves room for the model's error against the transistors.

### Block runs on ideal controls misread the column's steps
The first block runs drove the c-ciDAC, its inject gates and the window cell from PWL sources through 2 kOhm, as the cidac bench does. With the trims and lines that the model found from them, the column at tt, 27 C converted 0, 163, 327 and 489 mV to 16, 327, 645 and 964 (fit 2.65 LSB, against 1.65 LSB with mid trims and the fixed lines), with the dark code 8 above the model's, and ff, 70 C read 3.71 LSB. A column run at the same lines that saved in_dac showed pull-up steps of about 525 uV a unit in the fine search and a coarse step of 56.1 mV at trim code 55, against 487 uV and about 54.8 mV in the block run, so the model's coarse step was about 5 % too large in fine steps. The same block runs on the column subcircuit, driven through its level shifters, headers and window, read 500.7 uV a pull-down unit, 510.5 uV a pull-up unit and 56.4 mV for the coarse step at code 64 (tt, 27 C), against 486.2, 487.4 and 55.9 from the ideal controls, so the control path accounts for most of the difference. The block runs now use the column subcircuit. The rest, pull-ups about 3 % larger in the column's fine search than in the block run, follows the node levels, because xu sits lower after the coarse steps, and is not in the model yet.

### The bias lines were extrapolated at ff, 70 C
The bias run interpolates each line between two settings (vb_pd 1.00 and 1.10 V, vb_pu 1.25 and 1.15 V below vdda). At ff, 70 C the lines lie outside them (vb_pd 0.941 V, vb_pu 1.073 V below vdda), and the steps are not linear that far out. At the extrapolated lines the model run read the pull-down unit at 506.1 uV and the pull-up unit at 469.8 uV, against the 489.9 uV aimed at. The column read 4.57 LSB from its line there, and the cidac bench read the pedestal at 130.9 LSB against its 130 LSB limit, because that bench's LSB is the mean of the two units (clean-clone run of 2026-12-20 at commit 404693b). A guess outside either pair is now refined by a second bias run at 25 mV either side of both guesses. At ff, 70 C that gives vb_pd 0.922 V and vb_pu 0.860 V, units of 487.0 and 487.9 uV, a pedestal of 126.5 LSB in the cidac bench at ff, and a fit of 1.94 LSB in the column at ff, 70 C (single-corner runs after that commit). Corners whose first guesses lie inside both pairs keep them, which in that run were tt, 27 C, ss, 70 C and ff, -20 C.

### The xd floor at the calibrated lines
The calibration raises vb_pd at ss, -20 C to hold the LSB, so every pull-down charge moves xd further, while the row holds the lowest xd 100 mV above vb_pd. With the calibrated lines the cidac bench at ss reads vb_pd 1.154 V and the lowest xd 93 mV below vb_pd, with pedestal trim 127, eight coarse steps and every fine pull-down of a window (clean-clone run of 2026-12-20 at commit 404693b). The cascode's source ends near vb_pd minus its threshold, so the cell is still in saturation there, but the row is not met. The crossed corners at 1.65 V miss it as well: 55.2 mV fast and hot, and -141.0 mV with slow transistors and fast passives at vb_pd 1.153 V (`make crossed` at commit 480359d, 2026-12-22). A lower swing a code on xd needs a larger xd node capacitance with larger fine cells, and belongs with the drawn array.

## Sequencer

### Every control at 0 left the column floating at the operating point
The column's operating point failed gmin and source stepping at every corner, and ngspice fell back to a transient start. d_cosim and its output bridges hold every logic output at 0 while the operating point is solved, and the first cut read 0 as open on every reset, so xc, xd, xu, in_dac, in_sig and the cs nodes were set only by leakage. The reset also powered the column down, which left the same nodes floating once the logic ran. The switch and amplifier enables (sample_n, az_n, rst_cd_n, rst_u_n, rst_cs_n, en_amp_n) are now active low, and their level shifters take the outputs swapped, so an output at 0 closes every reset and turns the preamplifier on. A reset now holds the column in its wake-up state and only pd powers it down. The same 0 state is what the column sees before the logic supply is up. The operating point of the column bench then converges by dynamic gmin stepping (tt, 27 C, the transient fallback turned off with `optran 1 1 1 0 0 0`).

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

### Operating points of the power-down decks
The level_shifter_pd deck had no clamp on its switched rail, so only leakage held the rail, and its operating point failed at ss, 70 C and at ff, -20 C once the transient fallback was turned off. The deck now has the column's clamp. In the powerdown bench the preamplifier outputs, in_dac and the latch reset node sit behind diode loads that carry only leakage, and the dead ci-cell nodes at ss and -20 C have almost no conductance. The bench starts those nodes near vdda and puts a 0.1 pS shunt on every node. The shunt current, about 40 pA at tt, is drawn from the sources and counted, so the row can only read high. The 30 nA that the first cut read at tt came from a transient start that left in_dac at 0.58 V, after which the preamplifier's diode load charged the DAC through the auto-zero switch for the whole 20 us.
