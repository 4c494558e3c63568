# acacolumnsar

acacolumnsar is one column of a 10-bit column-parallel charge-injection SAR ADC with capacitor-array assistance (c-ciSAR) for a battery-powered, motion-triggered image sensor in IHP SG13G2. It converts the drop of a 4T pixel column line from its reset level to its signal level (0 to 500 mV; the bias lines set about 505 uV a code at the column line, so that a 500 mV drop lands near code 998 above the dark code of 8) with analog correlated double sampling, in 40 cycles of a 1 MHz clock (25 kS/s). The DAC is a capacitor divider driven by charge-injection cells: one pull-down cell fired up to eight times for the coarse linear search, seven binary-weighted pull-down and pull-up cells for the fine search, and a pedestal cell, with MOS trim banks for the coarse step and the pedestal. Every analog device is sg13_hv on vdda (1.65 to 1.95 V), and the sequencer is SystemVerilog on the logic supply vddd (1.08 to 1.32 V).

```
 col --||-- in_sig ------------------+                 +--||-- cmp_p --+
       cin     |                     |  preamp          |              |  StrongARM --> dec (vddd)
           sample_tg                 +-(+)   outp ------+              |    ^ clk_cmp
               |                          >---                         |
              vcm                    +-(-)   outn ------+--||-- cmp_n --+
                                     |      az: outp -> in_dac
                                   in_dac
                  +------------+-----+------+-----------+
                cser_c       cser_d       cser_u       cout
                  |            |            |
                 xc           xd           xu
              coarse PD    pedestal PD   fine PU x7
              + trim bank  + trim banks
                           fine PD x7

 sequencer (vddd) --> kit standard cells --> level shifters (vddd to vdda, behind pd headers) --> switches
                                                    inject window (from vbn) + inject gates (dn decoded) --> ci-cells
```

## Results

Every figure below comes from the schematic with estimated wire loads, except where a row says that it comes from the model. Nothing is extracted yet. The limits are the specification's, or the project's own where the row says so. Unless a row names another run, every figure comes from one `signoff run signoff/acacolumnsar.toml` on a clean clone of this repository at commit 8c10661, as `.ci/run` runs it with an empty HOME, on 2026-12-21, on a machine with eight cores. Everything that was not met is listed in `signoff/pending` with its reason.

At each corner the column bench first runs the bias and model runs, then the model's calibration, and then the transistor column with the lines and trims that it found. The column converts four column-line drops (0 to 98 % of full scale) after 20 us in power-down and the 25 wake-up cycles:

| corner | vb_pd | vb_pu | coarse trim | pedestal trim | codes (model) | codes (schematic) | fit |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.049 V | 0.597 V | 55 | 36 | 8, 332, 657, 980 | 13, 331, 652, 971 | 0.75 LSB |
| tt, 1.8 V, -20 C | 1.105 V | 0.556 V | 57 | 38 | 8, 334, 659, 983 | 12, 334, 658, 980 | 0.89 LSB |
| tt, 1.8 V, 70 C | 0.991 V | 0.643 V | 55 | 33 | 8, 332, 657, 980 | 14, 329, 649, 966 | 0.86 LSB |
| ss, 1.65 V, -20 C | 1.152 V | 0.342 V | 73 | 49 | 8, 334, 660, 984 | 12, 332, 652, 969 | 0.64 LSB |
| ss, 1.65 V, 70 C | 1.041 V | 0.425 V | 73 | 42 | 8, 331, 655, 976 | 15, 326, 640, 949 | 0.84 LSB |
| ff, 1.95 V, -20 C | 1.057 V | 0.767 V | 37 | 27 | 8, 334, 661, 985 | 13, 337, 667, 995 | 1.87 LSB |
| ff, 1.95 V, 70 C | 0.939 V | 0.861 V | 37 | 24 | 8, 334, 661, 987 | 15, 333, 659, 985 | 1.60 LSB |

The model's codes are those of the nominal drops 0, 163.1, 326.9 and 489.4 mV. The schematic's codes are fitted against the drops that the bench measures at the sampling instants (at tt, 27 C: 0.0, 163.1, 326.9 and 489.4 mV). The fit is the largest distance of a code from the least-squares line. The bias run refined its first guess of the lines at tt, -20 and 70 C, ss, -20 C and ff, 70 C (design notes, Calibration). The dark code lies 4 to 7 codes above the model's at every point, and the full-scale code between 10 codes above it (ff, -20 C) and 27 below it (ss, 70 C), because the model does not yet carry the dependence of a cell's charge on its node voltage (Model).

| row | limit | result | where | status |
|---|---|---|---|---|
| fit_typical | within 2 LSB | 0.75 LSB | tt, 27 C | met |
| fit_corners | within 4 LSB | 0.64 to 1.87 LSB at the six points | every corner, -20 and 70 C | met |
| droop | 488 uV | 233 uV (leakage into in_dac 8.5 pA, xc -1.0 pA, xd -7.4 pA, xu 8.1 pA) | ff, 70 C | schematic only; the extracted figure waits for the drawn array |
| noise (estimate) | 250 uV | 200 uV tt, 177 uV ss, 228 uV ff | every corner | met |
| energy | 80 pJ | 75.0 pJ | tt, 1.8 V, 27 C | met |
| powerdown | 10 nA | 1.00 nA | ff, 70 C | met |
| dnl, inl | within 0.6 LSB, within 2 LSB | the model has no linearity records yet | | pending |
| trim_search | 1 code | the trim search has not run on transistors yet | | stretch, not built |
| step_ratio | within 2 % | the column bench does not read the coarse step and fine LSB on in_dac yet (the model calibrates the coarse step to 112 of its own fine steps) | every corner, -20 and 70 C | pending |
| az_phase_margin | 50 deg | 89.8 deg worst | every corner | met |
| preamp_bias | 0 mV | 130 mV | ss, 1.65 V, -20 C | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | Icarus | met |
| conversion_cycles | 40 | 28 from start to code_valid | Icarus | met |
| route_violations, setup_slack, hold_slack | | no flow yet | | pending |
| cidac_coarse_spread (project) | 0.25 % | 0.32 % tt, 0.37 % ss, 0.28 % ff | every corner | not met, pending |
| cidac_coarse_trim_low and high (project) | -12 % and +12 % | -15.6 / +15.1 % tt, -14.3 / +13.8 % ss, -17.1 / +16.5 % ff | every corner | met |
| cidac_pedestal (project) | 110 to 130 LSB | 117.1 tt, 111.9 ss, 123.5 ff | every corner | met |
| cidac_pu_pd (project) | within 2 % | -0.00 % tt, +0.05 % ss, +0.04 % ff | every corner | met |
| cidac_xd_floor (project) | 100 mV | 130 mV tt, -98 mV ss, 366 mV ff | every corner | not met at ss, pending |
| cidac_fine_weights (project) | 0.1 unit | 0.79 tt, 0.69 ss, 0.81 ff | every corner | not met, pending |
| cidac_window_delay (project) | 0.1 % | 0.34 % ss (12.4 ns later), 0.35 % ff (10.9 ns later) | ss, ff | not met, pending |
| window_length (project) | 120 to 240 ns | 172 to 207 ns (174 tt -20 C, 202 tt 70 C, 183 ss -20 C, 207 ss 70 C, 172 ff -20 C, 201 ff 70 C) | every corner, -20 and 70 C | met |
| window_strobe (project) | 3 taus | 2.63 at ss, 70 C (tau 109 ns); 3.11 to 4.83 elsewhere | every corner, -20 and 70 C | not met, pending |
| level_shifter_flip (project) | 50 ns | 8.35 ns worst, 5.64 ns best | ss, -20 C, vdda 1.65 and 1.95 V, vddd 1.08 and 1.32 V | met |
| sample_settle, sample_leak (project) | 1000 ns, 2000 fA | 503 ns ss, 10.4 fA ff | every corner | met |
| comparator_trip (project) | 3 LSB | 1.20 LSB | tt | met |
| comparator_recovery (project) | 0 | 0 wrong decisions | every corner | met |
| matching_offset (project) | within 20 LSB | 1.10 to 2.45 LSB | tt, 10 mismatch samples | met |
| matching_coarse (project) | 98.6 to 125.4 LSB | 112.8 to 114.8 LSB | tt, 10 mismatch samples | met |
| matching_pedestal (project) | 100 to 140 LSB | 118.2 to 119.9 LSB | tt, 10 mismatch samples | met |
| matching_pu_pd (project) | within 2 % | -1.77 to +1.21 % | tt, 10 mismatch samples | met |

The noise row is an estimate from preamplifier .noise and both kT/C samples, because ngspice has no periodic noise analysis.

The cidac bench runs at the bias lines of its own bias run at each corner, refined as in the column bench where the first guess lies outside the run's two settings.

The matching bench runs ten fixed-seed mismatch samples at tt. It reads the threshold shift that the sampling and auto-zero switches leave, the pedestal and the coarse step at mid code, the pull-up 32 against the pull-down 32, and the unit cells. The unit cells' charge spreads by 1.5 % (pull-down) and 1.1 % (pull-up) of a fine step, one sigma over the ten samples, which the model's mismatch draws will take.

The crossed corners of supply, temperature and passives (slow and cold at 1.95 V, fast and hot at 1.65 V, and each process with the other passives) are a configuration of their own, which CI does not run: `make crossed` runs `signoff run` on it, and doc/crossed-corners.md quotes its verdict. In the run of 2026-12-22 at commit 480359d (14.6 min on 8 cores, 77.6 min of CPU) it ended SIGNOFF OPEN: every bench gave all its figures at every crossing, and three cidac rows missed, each as at the locked corners: the coarse spread at three crossings (0.281 to 0.468 %), the xd floor fast and hot at 1.65 V (55.2 mV) and with slow transistors and fast passives (-141.0 mV), and the fine weights at all four (0.79 to 1.07 unit).

The energy of a conversion at tt splits by supply strap as follows (column bench, second conversion):

| branch | pJ |
|---|---|
| preamplifier | 25.7 |
| latch | 1.7 |
| level shifters | 20.8 |
| inject window | 9.1 |
| ci-cells and inject gates | 15.1 |
| bias lines | 2.5 |
| total | 75.0 |

The preamplifier tail (0.5 uA for 29 cycles) and the level shifters dominate. The first cut's 116 pJ had 31 pJ in the starved-inverter window and 18 pJ in the dn lines, which loaded the select devices of every unit.

### This release

The sequencer's outputs reach the column's shifters as the bridges' 0.2 ns edges, without the 18 output cells (sg13g2_buf_1) that stood for the flow's, and the block and cidac runs take their logic inputs with the same edges. The static view of the 14 trim shifters now drives each trim bank through the shifter's own output inverter, from an ideal latch node, and reads every step of the model deck within 0.019 % of the shifters on transistors at tt, ss and ff (design notes). Every ngspice run of the column and cidac benches runs under `/usr/bin/time`, and the benches print its CPU time (block_cpu_seconds and run_cpu_seconds, cpu_seconds). Nothing else in the circuit changed.

The cidac bench fires every cell through the column's own shifters, window and inject gates (design review, D1), at the lines of its bias run. It prints every fine weight in unit cells, and two project rows hold them: cidac_fine_weights holds each weight within 0.1 unit of its multiple, and cidac_window_delay holds the unit and 32-unit charges within 0.1 % when the window starts a further 11 to 12 ns later. From the clean-clone run at commit 8c10661:

| figure | tt | ss | ff |
|---|---|---|---|
| vb_pd, vb_pu (V) | 1.0490, 0.5970 | 1.1524, 0.3423 | 0.9385, 0.8605 |
| coarse_spread_pct (at most 0.25) | 0.320 | 0.375 | 0.283 |
| coarse_trim_low, coarse_trim_high (%) | -15.59, +15.07 | -14.27, +13.84 | -17.09, +16.46 |
| pedestal_lsb (110 to 130) | 117.1 | 111.9 | 123.5 |
| pu_pd_error_pct (within 2) | -0.001 | +0.046 | +0.037 |
| xd_floor_margin_mv (at least 100) | 130.1 | -97.9 | 365.6 |
| fine_weight_error_units (at most 0.1) | 0.790 | 0.690 | 0.813 |
| window_delay_shift_pct (at most 0.1) | not run | 0.339 (12.4 ns later) | 0.346 (10.9 ns later) |
| lsb_uv, coarse_lsb, window_ns | 505.0, 111.8, 187.8 | 502.0, 107.7, 181.1 | 503.0, 116.8, 197.9 |
| CPU of the job (min), run at commit 5ace2f3 | 28.0 | 26.6 | 25.3 |

The pedestal, both coarse-trim rows and cidac_pu_pd are met at every corner. The coarse spread, the xd floor at ss, the fine weights and the window delay are not met and stand in `signoff/pending`. The 64 cells read 0.6 to 0.8 unit short. With in_sig held 300 mV below in_dac, so that the preamplifier stays far from balance, they still read 0.5 to 1.0 unit short (runs outside signoff), so the shortfall is in the charges and not in the bench's reading of them. With stiff bias lines they read 0.2 to 0.4 unit short, so the kick of each firing on the 10 kOhm line takes about two thirds of it (design notes). The window-delay figure compares the main deck's front with a copy of the column whose start passes through an RC delay; runs outside signoff with two copies that differ only in the start node, the delayed edge restored by two inverters and reltol 1e-6 moved every cell's charge, read at its cs node, by at most 0.05 % at ss and 0.09 % at ff for a start 7.9 and 8.7 ns later, while the bench's own comparison also shortens the window by 0.9 to 2.0 ns (design notes, Window started before the pull-down resets had opened). The bench was not changed to that comparison, which would cost about 9 min more of CPU at ss and ff.

The column bench records the sequencer's d_cosim inputs and outputs (events.vcd in the run folder) and replays the RTL in Icarus from the recorded inputs with the run's trims. It fails if any output differs in value, or an edge by more than 1 ns, and prints time_reversals, replay_mismatches and replay_largest_shift_ns (design review, D6). In the clean-clone run at commit 8c10661 the shim printed no time-reversal message (two at ff, -20 C in the run at commit e04289f); every replay agreed, with a largest shift of 2 ps at every point.

The crossed corners were run again on this release, by `signoff run` on their configuration (above and doc/crossed-corners.md).

## Run time

A column job is the bias run (and, where its first guess of a line lies outside its two settings, a refining bias run), the model run, the model's calibration and the transistor run, which covers 20 us in power-down, the 25 wake-up cycles and four conversions (198.5 us). The transistor run solves with KLU (Sparse 1.3 factorizes about 60 times slower at -20 C), trtol 7 (the bridges would lower it to 1), the default chgtol, a 1 fS shunt on every node, 400 Newton iterations for the operating point (design notes) and a 100 ns step limit. Every cycle that fires cells gets a breakpoint every 5 ns from 25 ns before the earliest window close that the bias run timed to 20 ns after the latest, the 60 ns after pd falls get one every 1 ns, and the 30 ns after every rising and falling clock edge of cycles 0 to 28 one every 2 ns, because a Newton step that fails across such an event is never recovered (design notes, Column run). The block runs take the window-close breakpoints at the default chgtol, and the bias run places them from 110 to 250 ns until it has timed the close. The sequencer's outputs reach the column's shifters as the bridges' 0.2 ns edges, with no output cells, and the block and cidac runs take their logic inputs with the same edges. The 14 trim shifters, whose bits hold still in the transistor run and change only during resets in the block and cidac runs, take a static view in every run of the column subcircuit: an ideal latch node drives the shifter's own output inverter, which drives the trim bank; the powerdown bench keeps them on transistors. Every ngspice process of the column and cidac benches runs under `/usr/bin/time`, and the benches print its CPU time.

The table compares transistor runs outside signoff at fixed lines and trims. The first rows are at the lines and trims of the clean-clone run at commit 404693b (tt, 27 C: vb_pd 1.038 V, vb_pu 0.596 V, trims 63 and 44; ss, -20 C: 1.154 V, 0.330 V, 79 and 56), the others at those of the clean-clone run at commit 6bc37f6 (tt, 27 C: 1.0492 V, 0.5969 V, 55 and 36; ss, -20 C: 1.1524 V, 0.3424 V, 73 and 49). The runs up to the first static view ran on 2026-12-21 on eight cores with six to ten simulations sharing them; the rows of this release are the column bench of this release with those lines and trims put in after its calibration (`signoff sim`, 2026-12-21, with two to twelve simulations on the eight cores). A CPU minute on the loaded machine is dearer than on a quiet one, so the Newton iterations are the firmer measure.

| run | corner | codes | accepted timepoints | rejected | Newton iterations | CPU |
|---|---|---|---|---|---|---|
| circuit and settings of commit ec7aa1c (chgtol 1e-16), 404693b lines | tt, 27 C | 11, 328, 648, 968 | 98,869 | 38,751 | 464,030 | 74.9 min |
| the same circuit at the default chgtol with breakpoints from 110 to 250 ns, 404693b lines | tt, 27 C | 11, 328, 647, 967 | 44,133 | 11,879 | 218,524 | 36.3 min |
| circuit and settings of commit f83bbc5 (chgtol 1e-15, trim shifters on transistors), 6bc37f6 lines | tt, 27 C | 13, 331, 653, 972 | 69,543 | 25,034 | 343,875 | 59.6 min |
| circuit and settings of commit e04289f (first static trim view, default chgtol, clock-edge breakpoints, output cells), 6bc37f6 lines | tt, 27 C | 13, 331, 652, 971 | 53,269 | 11,856 | 241,311 | 31.9 min |
| this release (no output cells, static view through the shifter's output inverter), 6bc37f6 lines | tt, 27 C | 13, 331, 652, 971 | 51,525 | 10,346 | 224,118 | 24.9 min |
| circuit and settings of commit ec7aa1c (chgtol 1e-16), 404693b lines | ss, -20 C | 10, 324, 639, 948 | 99,741 | 38,392 | 452,600 | 72.4 min |
| the same circuit at the default chgtol with breakpoints from 110 to 250 ns, 404693b lines | ss, -20 C | 10, 324, 637, 947 | 44,314 | 12,085 | 209,413 | 34.7 min |
| circuit and settings of commit f83bbc5, 6bc37f6 lines | ss, -20 C | 12, 332, 653, 970 | 70,401 | 25,749 | 337,277 | 58.7 min |
| circuit and settings of commit e04289f, 6bc37f6 lines | ss, -20 C | 12, 332, 652, 969 | 52,661 | 11,598 | 226,616 | 30.2 min |
| this release, 6bc37f6 lines | ss, -20 C | 12, 332, 652, 969 | 51,806 | 11,131 | 218,172 | 24.5 min |

Against the settings of commit ec7aa1c, the same circuit at the default chgtol with the close breakpoints moved no code by more than one at tt, 27 C and by two (one code) at ss, -20 C, at the 404693b lines. At the 6bc37f6 lines this release moves no code by more than one against commit f83bbc5 and takes 1.5 times fewer Newton iterations (2.1 times fewer than commit ec7aa1c took at the 404693b lines). Taking out the output cells, with the present trim view, cut the Newton iterations by 7 % at tt, 27 C and 4 % at ss, -20 C, and the CPU of a three-conversion probe at tt by 15 % (design notes). A run at reltol 1e-3 took 2.2 times fewer timepoints but moved the full-scale code at tt, 27 C by 9, trtol 20 took 20 % fewer iterations but moved it by 4, and trapezoidal integration took 18 % fewer iterations on one conversion but moved its code by 2, so the runs keep the sign-off's reltol 1e-4, trtol 7 and gear. Inverter output cells and single-output shifters stopped the runs at ff (design notes). The remaining points are the column's own sequential events: with the output cells, the rising edge of a firing cycle held about 190 points in its first 30 ns, in a chain of about twelve transitions from the output cells through the shifters, the latch's reset, rst_cs, the window start and the window to the fire gates (design notes), and the output cells were one link of that chain.

In the clean-clone run of `.ci/run` at commit 5ace2f3 on 2026-12-21 (the code of commit 8c10661 with these documents), on a machine with eight cores and nothing else running, `.ci/run` took 60.5 min of wall time, and `signoff run` 59.8 min of wall time and 372 min of user CPU (505 min at commit e04289f); it ended SIGNOFF OPEN, with every figure of the column and cidac benches as in the run at commit 8c10661. The run at commit 8c10661 took 78.3 min, with two to six probe simulations beside it for most of its first 50 min. The CPU times below are each ngspice process's own, from the run at commit 5ace2f3:

| column job | tt, 27 C | tt, -20 C | tt, 70 C | ss, -20 C | ss, 70 C | ff, -20 C | ff, 70 C |
|---|---|---|---|---|---|---|---|
| block runs, CPU (min) | 4.1 | 5.4 | 5.4 | 5.6 | 3.9 | 4.1 | 5.5 |
| transistor run, CPU (min) | 25.1 | 25.3 | 26.2 | 24.6 | 24.1 | 28.3 | 29.9 |
| job, CPU (min) | 29.2 | 30.7 | 31.6 | 30.3 | 28.0 | 32.4 | 35.5 |
| Newton iterations | 222,934 | 223,933 | 233,143 | 217,834 | 205,943 | 252,738 | 275,268 |
| accepted, rejected timepoints | 51,468, 10,331 | 52,033, 10,278 | 50,998, 10,794 | 51,827, 11,113 | 49,651, 9,848 | 53,627, 11,612 | 52,769, 10,590 |

The cidac bench took 28.0 min of CPU at tt, 26.6 min at ss and 25.3 min at ff (40.9, 37.5 and 37.1 min of wall time with eight simulations on eight cores at commit e04289f). Every column job still takes more than the 25 min of CPU budgeted, and `.ci/run` just over the 60 min aimed at: ten jobs of 25 to 36 min fill the eight cores twice, and the cidac jobs at ss and ff start only when column jobs end. On a machine with two cores the same 372 min of CPU would take about three hours, past CI's stop. The clean-clone run at commit d2cf6d9 (the same code, with only documents and pending-row text changed) took 55.2 min of wall time and 338 min of user CPU on the same machine, with column jobs of 25.4 min (ss, 70 C) to 32.5 min (ff, 70 C) of CPU (transistor runs 20.8 to 26.7 min) and cidac jobs of 22.6 to 25.4 min, at the same Newton iterations: the same work took about 10 % less CPU than in the run at commit 5ace2f3, so figures this near the budget can fail on a slower machine, and neither run meets the 25 min a column job. Both stand in `signoff/pending` (column-run-time, cidac-run-time). Listing the cidac bench first, so that its three jobs start beside five column jobs, might shorten the run, since two column jobs would then wait instead; it has not been tried. The clean-clone run at commit 5f213c3 on 2026-12-22 (the same circuits and benches, with the refreshed locked limits), on the same eight cores with nothing else running, took 57.1 min of wall time for `.ci/run`, and 56.4 min of wall time and 377 min of user CPU for `signoff run`; every column job had the same Newton iterations as in the table above (205,943 at ss, 70 C to 275,268 at ff, 70 C) and took 29.2 min (ss, 70 C) to 38.2 min (ff, 70 C) of CPU (transistor runs 24.7 to 31.5 min), and the cidac jobs took 30.2 min at tt, 21.9 at ss and 21.1 at ff.

The clean-clone run of `.ci/run` at commit db89a18 on 2026-12-22 (the same circuits and benches; the crossed configuration, which CI does not run, and documents changed), with an empty HOME, ran on eight cores (lscpu: AMD EPYC) with nothing else running. It ended SIGNOFF OPEN with 25 of 35 items passed, as before, and took 26.4 min of wall time and 163.5 min of user CPU for `.ci/run` (26.0 min and 163.3 min for `signoff run`). Every column job took the same Newton iterations and timepoints as in the table above and gave the fit and energy figures of the results table (0.64 to 1.87 LSB at the six points, 75.0 pJ at tt), in 11.5 min (ss, 70 C) to 15.0 min (ff, 70 C) of CPU (block runs 1.8 to 2.6 min, transistor runs 9.7 to 12.5 min); the cidac jobs took 11.9 min at tt, 11.6 at ss and 11.3 at ff. So a CPU minute there did about 2.4 times the work of one in the earlier runs, whose processor was not recorded: there every column job meets the 25 min, and the whole run would take about 82 min on two cores of its speed, while the 377 min of CPU of the run at commit 5f213c3 would take over three hours there. The budget is in minutes of an unknown CI machine, so column-run-time stays in `signoff/pending` until a run on a machine like the earlier one meets it.

## Getting started

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang, tclsh 8.6, GNU time (`/usr/bin/time`, which the column and cidac benches run every ngspice process under to record its CPU time), and the sign-off command `signoff`. `signoff` is the project's sign-off: `signoff run signoff/acacolumnsar.toml` runs every bench at every corner and prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The main job, one run of the whole column on transistors at the typical corner with the sequencer RTL in the loop, printing the four codes:

    make column

The tests (the sequencer's Icarus bench, the d_cosim check and the measurement scripts):

    make test

Both commands build the netlists from the schematics and compile the RTL first. `make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| col | in | analog | pixel column line |
| vcm, vbn, vb_pd, vb_pu | in | analog | auto-zero level, preamplifier tail gate and inject window reference, pull-down and pull-up ci-cell bias |
| vdda, vssa, vddd, vssd | supply | | analog 1.65 to 1.95 V, logic 1.08 to 1.32 V; vdda reaches the column as five straps (preamplifier, latch, level shifters, inject window, ci-cells), one net on the chip |
| clk | in | vddd | 1 MHz |
| rst_n, pd | in | vddd | reset, which holds the column in its wake-up state (resets and auto-zero closed, preamplifier on); power-down |
| mode[1:0] | in | vddd | 0 converts, 1 calibrates; scan is not built yet |
| start | in | vddd | begins a conversion or a calibration |
| code[9:0], code_valid | out | vddd | result, valid from cycle 28 until the next start |
| busy, trim_flag | out | vddd | conversion or calibration running; a trim at 0 or 127 |
| row_rst, row_tx | out | vddd | pixel reset and transfer timing |

## Bias lines

The ci-cells switch their cascode gates between the bias line and a rail, because a switch above the cascode would leave a mid node whose charge follows the output level (design notes). Each firing therefore draws about 6.3 fF a unit of gate charge from vb_pd or vb_pu, and every figure in this document holds with each line driven through 10 kOhm a column and decoupled by 0.6 pF inside the column (xdecap_pd and xdecap_pu). The cidac bench at tt fires the 64 cells with other source impedances a column:

| source impedance a column | pull-down 64 | pull-up 64 |
|---|---|---|
| 1 kOhm | +0.6 % | +0.8 % |
| 10 kOhm | reference | reference |
| 100 kOhm | -21.2 % | -20.1 % |

The charges are against those at 10 kOhm in the same run (cidac bench at tt in the clean-clone run of .ci/run at commit 8c10661). Only these ratios are meaningful, because each section's own unit step reads about 5 % low in that bench (design notes). A line of 1 kOhm a column moves the 64 cells by under 1 %, and one of 100 kOhm loses a fifth of their charge.

## Conversion

| cycles | phase |
|---|---|
| 0 to 4 | pixel at reset, sample_tg and auto-zero closed, internal nodes reset; xu is released in cycle 1 and lifted by two firings of every pull-up cell in cycles 2 and 3 |
| 5 | xc and xd resets open at the rising edge, auto-zero opens at the falling edge |
| 6 to 8 | sample_tg opens, pixel transfer, pedestal fired at the start of cycle 8 |
| 9 to 17 | coarse linear search, up to eight coarse steps of 112 LSB |
| 18 | antipedestal, pull-ups 32, 16 and 8 |
| 19 to 27 | fine search with steps 32 to 1 and two redundant 1 LSB decisions |
| 28 | code = 112 k + f, code_valid |
| 29 to 39 | preamplifier off, code held |

Inside a cycle, injections happen at the start of the clock-high half, inside a window of about 180 ns that the inject_window cell times from the tail reference on vbn, and the latch strobes at the falling edge, so every decision has about 300 ns of settling after the last charge has moved. The switch and amplifier enables leave the sequencer active low (sample_n, az_n, rst_cd_n, rst_u_n, rst_cs_n, en_amp_n), so a logic output at 0 closes the resets. The direction line dn follows the latch output combinationally, because a registered dn would change on the same edge as the injection. The first conversion after reset or power-down is preceded by 25 wake-up cycles with resets and auto-zero closed.

## Calibration

A start in mode 1 runs the search of both trims while the column line is held at vref, so that every frame converts a zero drop. The calibration takes 77 frames of 40 cycles (3080 cycles, 3105 after a power-down), with busy high throughout, and writes the trim registers and trim_flag at its end. Every frame runs the sampling, auto-zero, pedestal and coarse cycles of a conversion, and row_rst and row_tx stay low.

| stage | frames | what decides each of the 7 bits, MSB first |
|---|---|---|
| pedestal trim | 21 | majority of 3 conversions of the zero drop with the trial code: a code at or above the dark-code target (8) keeps the bit |
| coarse-step trim | 56 | sign of the sum of 8 signed differences B - A with the trial code |

A coarse trial frame runs fine search A in cycles 19 to 27 as a conversion does, then fires the coarse cell down once (cycle 28) and the fine pull-ups 64, 32 and 16 in cycles 29, 30 and 31, one a cycle, because three pull-ups fired on one edge kick the vb_pu line and deliver less charge (109.6 units for 112 in the cidac bench at tt). Fine search B then takes steps of 16, 8, 4, 2, 1 and 1 LSB with a decision after each (cycles 32 to 38). The difference B - A is the coarse step's error in fine LSB, and the comparator threshold cancels in it. Across the 8 trials of a bit the pedestal trim is offset by -1, 0, +1 and +2 codes (about 0.4 LSB a code), so the sampled level moves across the LSB grid and the quantization of the two searches averages out. A sum below zero means a coarse step larger than 112 LSB and clears the bit. The pedestal trim keeps the column's offset on purpose, so the dark code sits at the target in every column.

Power-down in a calibration drops it and leaves the trims at the codes of the interrupted frame, and starts are ignored until busy falls. code keeps the last conversion's result, and code_valid is low from the calibration start until the next conversion.

## Model

The real-number model (model/acacolumnsar_model.sv) is a charge model of the c-ciDAC and the comparator, driven by the same sequencer RTL in Icarus. in_dac, xc, xd and xu are the nodes of the capacitor network of the cidac_array schematic (unit counts of each series and node capacitor, 3.756 fF a unit, and the routing estimates). Every firing is a charge packet on its node, redistributed by charge conservation, and every closed switch holds its node. The comparator decides in_dac - in_sig - offset plus a seeded Gaussian noise draw. Each cell's charge comes from a step measured on the transistors at the corner and converted to charge through the same network: the pull-down and pull-up units, the coarse and pedestal cells at trim codes 0, 64 and 127 (interpolated quadratically between them), and the pull-up groups 32+16+8 and 64+32+16 fired on one edge. The offset is the shift that the sampling and auto-zero switches leave between in_dac and in_sig, and alpha is the ratio of in_sig to the column line.

The column bench runs the model's calibration at each corner before the transistor run. Both block simulations run the column subcircuit itself, driven from scripted logic levels with the 0.2 ns edges of the transistor run's bridges instead of the sequencer, so that every control reaches the cells through the column's own level shifters, headers and inject window (the trim bits, which change only while every node is reset, reach the static view of their shifters; Run time):

1. A bias run fires a 32-unit pull-down and pull-up at two settings of each bias line, interpolates vb_pd to a column LSB of 505 uV and vb_pu to the same step, and times the inject window's close for the breakpoints of the later runs.
2. A model run at those lines takes the conversion's front end through sampling, auto-zero and the xu lift, then fires the pedestal and coarse cells at codes 64, 0 and 127, the 32-unit cells and the two pull-up groups, and measures alpha with a 60 mV pixel step.
3. The model, with those parameters, runs the sequencer's calibration, and converts the four nominal drops.
4. The transistor column runs with those bias lines and the found trims as the sequencer's initial state.

The model's comparator noise is the noise bench's preamplifier figure at tt (149 uV at the column), typed in, because benches share no results. The model carries no mismatch yet, and no dependence of a cell's charge on its node voltage.

## Files

| folder | contents |
|---|---|
| cells/ | the nine xschem leaf cells, each device with the reason for its size |
| spice/ | the c-ciDAC, the inject gate, the comparator, the trim shifters and the column as hand-written SPICE above the leaf cells |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the column and the Icarus harness of its calibration |
| benches/ | ngspice decks, the Tcl command benches and the static view of the trim shifters that the column and cidac benches take |
| scripts/ | measurement code (ngspice log reader, least-squares fit, the cidac bench's figures, the replay of the sequencer), the block simulations and the model's calibration run of the column bench |
| crossed/ | the configuration of the crossed corners, which `make crossed` runs through signoff and CI does not |
| tests/ | the project's tests; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
