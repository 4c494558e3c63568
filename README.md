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

 sequencer (vddd) --> kit standard cells --> level shifters (vddd to vdda, behind the pd header) --> switches and ci-cells
```

## Results

Every figure below comes from the schematic with estimated wire loads; nothing is extracted yet, and the model does not exist yet. The limits are the specification's, or the project's own where the row says so. Each figure names the command that made it.

RESULTS_TABLE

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
| vcm, vbn, vb_pd, vb_pu | in | analog | auto-zero level, preamplifier tail gate, pull-down and pull-up ci-cell bias |
| vdda, vssa, vddd, vssd | supply | | analog 1.65 to 1.95 V, logic 1.08 to 1.32 V |
| clk | in | vddd | 1 MHz |
| rst_n, pd | in | vddd | reset, power-down |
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

Inside a cycle, injections happen in the clock-high half and the latch strobes at the falling edge, so every decision has about 400 ns of settling. The direction line dn follows the latch output combinationally, because a registered dn would change on the same edge as the injection. The first conversion after reset or power-down is preceded by 25 wake-up cycles with resets and auto-zero closed.

## Files

| folder | contents |
|---|---|
| cells/ | the eight xschem leaf cells, each device with the reason for its size |
| spice/ | the c-ciDAC, the comparator and the column as hand-written SPICE above the leaf cells |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the Tcl command benches |
| scripts/ | measurement code (ngspice log reader, least-squares fit) |
| tests/ | the project's tests; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
