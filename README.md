# acacolumnsar

acacolumnsar is one column of a 10-bit column-parallel charge-injection SAR ADC with capacitor-array assistance (c-ciSAR) for a battery-powered, motion-triggered image sensor in IHP SG13G2. It converts the drop of a 4T pixel column line from its reset level to its signal level (0 to 500 mV, 488 uV a code) with analog correlated double sampling, in 40 cycles of a 1 MHz clock (25 kS/s). The DAC is a capacitor divider driven by charge-injection cells: one pull-down cell fired up to eight times for the coarse linear search, seven binary-weighted pull-down and pull-up cells for the fine search, and a pedestal cell, with MOS trim banks for the coarse step and the pedestal. Every analog device is sg13_hv on vdda (1.65 to 1.95 V), and the sequencer is SystemVerilog on the logic supply vddd (1.08 to 1.32 V).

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

Every figure below comes from the schematic with estimated wire loads; nothing is extracted yet, and the model does not exist yet. The limits are the specification's, or the project's own where the row says so. Each figure names the command that made it.

The column converts four column-line drops at tt, 1.8 V, 27 C with trims at mid code and fixed bias lines:

| drop at the sampling instants | code |
|---|---|
| 0.0 mV | 1 |
| 163.1 mV | 325 |
| 326.9 mV | 649 |
| 489.4 mV (98 % of full scale) | 972 |

The largest distance of a code from their least-squares line is 0.47 LSB, and one code is 0.503 mV of column drop. Run: `signoff sim signoff/acacolumnsar.toml column --corner tt --at temp=27`, schematic.

| row | limit | result | where | status |
|---|---|---|---|---|
| fit_typical | within 2 LSB | 0.47 LSB | tt, 27 C | met |
| fit_corners | within 4 LSB | 2.65 LSB at tt, 70 C; 1.01 LSB at ss, 70 C; no figure at ff or at -20 C (see below) | every corner, -20 and 70 C | not met, pending |
| droop | 488 uV | 178 uV (reset hold 9 uV, full-scale hold 178 uV) | ff, 70 C | met |
| noise (estimate) | 250 uV | 200 uV tt, 177 uV ss, 228 uV ff | every corner | met |
| energy | 80 pJ | 116 pJ | tt, 1.8 V, 27 C | not met, pending |
| powerdown | 10 nA | 0.13 nA | ff, 70 C | met |
| dnl, inl | 0.6 LSB, 2 LSB | no model yet | | pending |
| trim_search | 1 code | no trim search yet | | stretch, not built |
| step_ratio | 2 % | no model yet (transistors: 113 LSB a coarse step at tt) | | pending |
| az_phase_margin | 50 deg | 89.8 deg worst | every corner | met |
| preamp_bias | 0 mV | 130 mV | ss, 1.65 V, -20 C | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | Icarus | met |
| conversion_cycles | 40 | 28 from start to code_valid | Icarus | met |
| route_violations, setup_slack, hold_slack | | no flow yet | | pending |
| cidac_coarse_spread (project) | 0.25 % | 0.22 % tt, 1.17 % ss, 0.50 % ff | every corner | not met, pending |
| cidac_coarse_trim_low and high (project) | -12 % and +12 % | -17.0 / +16.4 % tt, -14.9 / +14.7 % ss, -18.7 / +18.1 % ff | every corner | met |
| cidac_pedestal (project) | 110 to 130 LSB | 119.4 tt, 113.5 ss, 126.4 ff | every corner | met |
| cidac_pu_pd (project) | within 2 % | -0.86 % | tt | met |
| cidac_xd_floor (project) | 100 mV | 157 mV tt, 132 mV ss, 149 mV ff | every corner | met |
| level_shifter_flip (project) | 50 ns | 8.35 ns worst, 5.64 ns best | ss, -20 C, vdda 1.65 and 1.95 V, vddd 1.08 and 1.32 V | met |
| sample_settle, sample_leak (project) | 1000 ns, 2000 fA | 503 ns ss, 10.4 fA ff | every corner | met |
| comparator_trip (project) | 3 LSB | 1.20 LSB | tt | met |
| comparator_recovery (project) | 0 | 0 wrong decisions | tt | met |

Unless a row names another run, every figure comes from one `signoff run signoff/acacolumnsar.toml` on a clean clone of this repository, as `.ci/run` runs it, on 2026-12-19, and from the schematic. The noise row is an estimate from preamplifier .noise and both kT/C samples, because ngspice has no periodic noise analysis. fit_corners and energy are not met yet, and signoff/pending gives the reasons. At ff the column's operating point fails in that run (timestep too small), so ff gives no fit figure, and the runs at tt and ss at -20 C did not finish within the bench's 60-minute limit. The run ended SIGNOFF OPEN, with 19 of 27 rows met, the eight others listed in signoff/pending, and the planted fault caught.

One column run (four conversions after the wake-up, 180 us of simulated time) takes about 21 minutes on an idle core at tt (`signoff sim signoff/acacolumnsar.toml column --corner tt --at temp=27`) and about 26 minutes at ss, 70 C with eight runs sharing eight cores (the clean-clone run). That is more than the 15 minutes that the design review budgeted for a run at ss.

Benches whose rows sit at other corners were also run at tt, each with `signoff sim signoff/acacolumnsar.toml BENCH --corner tt`: droop 151 uV (reset hold 96 uV), powerdown 30 nA (see signoff/pending), level shifter 6.35 ns, comparator trip point 1.20 LSB.

Leakage into each node at ff, 70 C (droop bench): in_dac 7.5 pA, xc 1.1 pA, xd 7.4 pA, xu 8.5 pA. The lowest xu during the full-scale hold is 427 mV, so the xu reset switch never sees a negative gate-source voltage.

## Getting started

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang, tclsh 8.6, and the sign-off command `signoff`. `signoff` is the project's sign-off: `signoff run signoff/acacolumnsar.toml` runs every bench at every corner and prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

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
| mode[1:0] | in | vddd | 0 converts; calibrate and scan are not built yet |
| start | in | vddd | begins a conversion |
| code[9:0], code_valid | out | vddd | result, valid from cycle 28 until the next start |
| busy, trim_flag | out | vddd | conversion running; a trim at 0 or 127 |
| row_rst, row_tx | out | vddd | pixel reset and transfer timing |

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

## Files

| folder | contents |
|---|---|
| cells/ | the nine xschem leaf cells, each device with the reason for its size |
| spice/ | the c-ciDAC, the inject gate, the comparator and the column as hand-written SPICE above the leaf cells |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the Tcl command benches |
| scripts/ | measurement code (ngspice log reader, least-squares fit) |
| tests/ | the project's tests; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
