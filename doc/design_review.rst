Design review
=============

The plan was reviewed before design work by reviewers who took no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases S1 to S3, a reading of the first cut that converts at tt added C1 to C8, the crossed corners of supply, temperature and passives added X1 and X2, the review of the corner work added D1 to D6, and the review of the run-time work added E6, the crossed corners' own runner. The table keeps each finding with its failing case, its severity, the fix taken in the design and the bench or run that covers it. A finding whose cover is not built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix taken
     - covered by
   * - R1
     - A coarse-step trial decided once against the comparator threshold settles at 112 LSB plus the column offset, about 2.4 LSB rms, and an offset above 8 LSB leaves the fine window.
     - critical
     - A trial is the difference of two fine searches from one sampled level, so the threshold cancels. The pedestal trim keeps the offset on purpose.
     - Sequencer bench in Icarus (``logic``), calibration with planted latch offsets of -5, 0 and +5 LSB at coarse-step scales of 0.9, 1.0 and 1.1: the found coarse trim agrees within one code across the offsets at each scale (109/110/109, 64/65/64 and 28/28/28), and the pedestal trim takes up the offset. The model's calibration under the same RTL gives one coarse code (61) for the three offsets (``tests/test_calibrate.tcl``). The trim search on transistors with a threshold shift planted on one latch input is not built yet.
   * - R2
     - Idle ci-cells with the whole node voltage across one inject switch leak 0.3 to 6 nA at ff, 70 C.
     - critical
     - The cascode gate is switched, so an idle cell leaves only a 0.25/8 um cascode with its gate at the rail on the node (32 fA at ff, 70 C). Nothing floats between node and cs.
     - ``droop`` bench at ff, 70 C, with the leakage of in_dac, xc, xd and xu printed.
   * - R3
     - Trim varactors on xc and short cascodes spread the eight coarse steps by 3 to 4 LSB.
     - major
     - Both banks sit on their own cell's cs node, and the cascodes are 8 um long.
     - ``cidac`` bench, row ``cidac_coarse_spread`` (0.25 %) at trim codes 0, 64 and 127 at every corner.
   * - R4
     - A varactor pedestal cannot reach 120 LSB, does not track the fine LSB and loads xd with a code-dependent capacitance.
     - major
     - The pedestal is a pull-down ci-cell on xd with three trim banks on its cs.
     - ``cidac`` bench, rows ``cidac_pedestal`` (within 10 LSB of 120) and ``cidac_pu_pd`` (pull-up 32 against pull-down 32).
   * - R5
     - At ss the pedestal, an antipedestal pull-down and the fine pull-downs take xd below its floor.
     - major
     - The antipedestal uses pull-ups. The lowest xd is bounded against vb_pd, because xd also follows in_dac through cser_d (design notes).
     - ``cidac`` bench, row ``cidac_xd_floor``, with pedestal trim 127, eight coarse steps and every fine pull-down of a window.
   * - R6
     - A 200 nA tail cannot settle a decision in 400 ns and meet noise, and a clipped preamplifier after the coarse search can make a first fine decision that a radix-2 search cannot undo.
     - major
     - Tail about 0.5 uA in cycles 0 to 28, two cycles for the first fine decision, two redundant 1 LSB decisions.
     - ``noise`` bench (estimate) at every corner, and ``comparator`` bench, row ``comparator_recovery`` at tt (0.3 LSB either side of a window centre after a 100 LSB residue).
   * - R7
     - About 56 level shifters and the ci-cell switches leak 10 to 32 nA at ff, 70 C.
     - major
     - 32 shifters, all but one behind a pd header with a clamp on the switched rail.
     - ``powerdown`` bench at ff, 70 C, and ``level_shifter_pd``.
   * - R8
     - A shifter passing at vdda 1.65 V can stop at vdda 1.95 V with vddd 1.08 V.
     - major
     - Pull-downs sized for vddd 1.08 V against vdda 1.95 V at ss, -20 C.
     - ``level_shifter`` bench, row ``level_shifter_flip`` at ss with every pair of vdda 1.65 and 1.95 V and vddd 1.08 and 1.32 V.
   * - R9
     - Seven column runs of 15 to 40 minutes each fill most of the CI time.
     - minor
     - Trims are preloaded as the sequencer's initial state, and the column bench saves only the nodes it measures. The bench solves with KLU and runs with trtol 7, chgtol 1e-16 and a 100 ns step limit, so every corner finishes, but a run still takes 61 to 70 min and stands in ``signoff/pending``.
     - The CPU time of the column run at ss is recorded in the README.
   * - R10
     - A pedestal after the coarse search leaves the top 119 LSB of the range unreachable.
     - major
     - The pedestal comes before the coarse search.
     - ``column`` bench, with inputs at 0 and full scale among its four.
   * - R11
     - A latch comparing outp and outn directly trips about 100 LSB from the auto-zero balance.
     - major
     - The latch inputs are coupled from outp and outn and reset together during auto-zero.
     - ``comparator`` bench, row ``comparator_trip`` (3 LSB) at tt.
   * - S1
     - A coarse-trim trial subtracts two whole-LSB fine codes, so about four trim codes look alike and a binary search ends at an edge of that band, up to 1 LSB off at every coarse boundary.
     - major
     - Each coarse-trim bit is decided from the sum of eight signed differences, and the trials shift the pedestal trim by -1, 0, +1 and +2 codes (about 0.4 LSB a code), so the sampled level moves across the LSB grid. The model's calibration is the same RTL.
     - Sequencer bench in Icarus (``logic``): after calibration the coarse step lies between 112.00 and 112.39 LSB at planted scales of 0.9, 1.0 and 1.1.
   * - S2
     - After a long power-down in_dac has leaked towards a rail, and five reset cycles cannot slew the 4 pF of internal nodes back through a 0.5 uA tail, so the first code is wrong.
     - major
     - The sequencer runs 25 wake-up cycles with resets and auto-zero closed and busy high before the first conversion after pd or reset.
     - Icarus bench (wake-up length and busy). A transistor run of the first conversion from both in_dac extremes is not built yet and is listed in ``signoff/pending``.
   * - S3
     - xu floats at 0 V after its reset and is pulled to about -0.17 V by a full-scale input, which turns its NMOS reset switch on in subthreshold.
     - major
     - The xu reset opens in cycle 1 and every pull-up cell fires twice in cycles 2 and 3, lifting xu before auto-zero opens.
     - Icarus bench (lift of 254 LSB), and the ``droop`` bench's full-scale hold, which prints the lowest xu.
   * - C1
     - The starved-inverter inject window is 264 ns at tt, 152 ns at ff and -20 C and 456 ns at ss and 70 C. The cell charge is still in its tail when it closes, the pull-up to pull-down ratio moves 2 to 3 % with it, and at ss and 70 C it ends 40 ns before the strobe against a preamplifier tau near 88 ns.
     - major
     - The window is a leaf cell (inject_window) timed from the tail reference on vbn: a copy of the bias diode discharges a MIM ramp, and a long inverter ends the window. Its output falls in about 20 ns, because a 2 ns close stopped the column transient (design notes). The cidac bench drives the cells through the same cell and inject gates.
     - ``window`` bench, rows ``window_length`` (120 to 240 ns) and ``window_strobe`` (at least 3 taus from the window's end to the strobe) at tt, ss and ff, -20 and 70 C. ``comparator`` bench, row ``comparator_recovery`` with the column's timing at every corner. ``cidac`` bench at every corner.
   * - C2
     - Wire loads inside the ci-cells do not scale with the instance m, so the 16, 32 and 64 cells deliver 15.3, 30.4 and 60.6 unit charges, about -0.25 LSB of DNL at two transitions.
     - major
     - Each wire load is written as a multiple of the cell's weight parameter, and every cell is instantiated with m and weight equal. The LSB is taken from the unit cell.
     - ``cidac`` bench, which prints the charge of every fine weight in units of the 1-unit cell.
   * - C3
     - A capacitor weight written as one cap_cmim with m takes the unit's mismatch sigma, 0.6 % for 64 units instead of 0.08 %.
     - major
     - cidac_array writes every weight as unit instances (2087 in all), as the layout will draw them.
     - The netlist of cidac_array (one cap_cmim a unit); mismatch runs come with the corner rows.
   * - C4
     - 116 pJ a conversion against 80 pJ: the window chain about 31 pJ, the dn lines 18 pJ because the select devices were copied in every unit, and the rest spread over the tail, resets, inject lines, cascode gates and shifters.
     - critical
     - The select devices left the cells. Each weight has an inject gate that decodes inj, win and dn into one fire and one dump line, so dn drives nine gates, and the window is the reference-timed cell of C1.
     - ``column`` bench, row ``energy`` at tt, which prints the split by supply strap (preamplifier, latch, level shifters, window, ci-cells) and the bias lines.
   * - C5
     - Pull-ups 64, 32 and 16 fired together lift vb_pu from 0.60 to 0.89 V and deliver 0.9 % less charge than fired one at a time, which a coarse trial against a 112 LSB pull-up reference carries to all eight coarse boundaries as about 1 LSB of DNL.
     - major
     - The calibration fires the coarse cell and then the pull-ups 64, 32 and 16 in four separate cycles of each trial frame. The model carries the charge of pull-ups fired on one edge as a measured ratio of the groups 32+16+8 (the antipedestal) and 64+32+16.
     - ``logic`` bench, which checks every calibration frame each half cycle, one pull-up a cycle. ``column`` bench, whose model run prints the group ratios at every corner. ``cidac`` bench, which prints the group 64+32+16 from the reset state (109.6 units at tt).
   * - C6
     - With the typical bias lines the unit charge at ss, -20 C is about 0.82 of tt's and the 489 mV input needs about 1200 codes, and a calibrated vb_pd cuts the xd floor margin against its 100 mV row.
     - major
     - The column and cidac benches set vb_pd and vb_pu at each corner from a bias run of the column subcircuit, to a column LSB of 505 uV and pull-ups equal to pull-downs. A second bias run refines a line that lies outside the first run's settings. The xd floor at ss is not fixed: with vb_pd at 1.154 V the lowest xd sits 93 mV below vb_pd.
     - ``column`` bench at every corner and temperature end, which prints its lines, trims and codes. ``cidac`` bench at the calibrated lines: row ``cidac_xd_floor`` met at tt (165 mV) and ff (370 mV), missed at ss and listed in ``signoff/pending`` (clean-clone run of 2026-12-20 at commit 404693b).
   * - C8
     - The powerdown bench read 30 nA at tt from an operating point that had fallen back to a transient, and vb_pd drew about 1.1 nA in power-down at ff that the row did not count.
     - major
     - Every simulation runs with the transient fallback turned off (``optran 1 1 1 0 0 0``), so such an operating point is an error. The powerdown bench starts from defined node levels and counts the current that each bias line sources into the column.
     - ``powerdown`` bench, row ``powerdown`` at ff, 70 C, with the current of each strap and bias line printed.
   * - X1
     - The eight coarse steps spread by 0.26 to 0.41 % at the four crossed corners (slow and cold at 1.95 V, fast and hot at 1.65 V, and each process with the other passives), as at the locked corners, against 0.25 %.
     - major
     - None yet. The later coarse steps shrink as xc falls; the row stands in ``signoff/pending`` with its attempts.
     - ``make crossed`` (outside CI), cidac bench at the calibrated lines, 2026-12-20, schematic. Again on 2026-12-22 at commit 480359d, as ``signoff run`` of the crossed configuration with the cells fired through the column: 0.281, 0.389 and 0.468 % at three crossings, 0.227 % with fast transistors and slow passives. Listed in ``signoff/pending`` (acacolumnsar_crossed:spec:cidac_coarse_spread*).
   * - X2
     - The lowest xd falls below its 100 mV margin over vb_pd at 1.65 V: 61.5 mV with fast transistors at 70 C, and -160 mV with slow transistors and fast passives at -20 C, where the calibration raises vb_pd to about 1.16 V to hold the LSB.
     - major
     - None yet. A lower swing a code on xd needs a larger xd node capacitance with larger fine cells, which belongs with the drawn array. The cascode stays in saturation, because its source ends near vb_pd less its threshold.
     - ``make crossed`` (outside CI), cidac bench at the calibrated lines, 2026-12-20, schematic. Again on 2026-12-22 at commit 480359d, as ``signoff run`` of the crossed configuration with the cells fired through the column: 55.2 mV fast and hot at 1.65 V and -141.0 mV with slow transistors and fast passives. Listed in ``signoff/pending`` (acacolumnsar_crossed:spec:cidac_xd_floor*) with the same row at ss.
   * - D1
     - The window started from rst_cs_b, the fast output of the rst_cs shifter, while the pull-down reset gates hang on rst_cs, its slow output (1.8 ns against 7.3 ns after the input edge at ss, 1.65 V, -20 C). A pull-down unit that fires while its reset is still on delivers 1.7 % more charge at 4.5 ns and 31 % more at 3.0 ns, and the cidac bench's ideal simultaneous controls could not show it.
     - major
     - The window starts from a NOR of rst_cs and the inverse of rst_cs_b, so it opens after both reset edges. The cidac bench fires the cells through the column subcircuit, its shifters, window and inject gates, from scripted logic levels with the bridges' 0.2 ns edges.
     - ``cidac`` bench, row ``cidac_window_delay`` (0.1 %) at ss and ff, with a copy of the column whose window starts a further 12.4 ns (ss) and 10.9 ns (ff) later. Not met: 0.34 % at ss and 0.35 % at ff (clean-clone run of .ci/run at commit 8c10661, 2026-12-21; 0.41 and 0.33 % at commit e04289f). Runs outside signoff on two copies that differ only in the start node (2026-12-21, design notes): with the delayed edge restored and at reltol 1e-6, every cell's charge read at its cs node moved by at most 0.05 % at ss and 0.09 % at ff for a start 7.9 and 8.7 ns later, while the bench's own delay also shortens the window by 0.9 ns (ss) and 2.0 ns (ff) and its reference is another deck. The bench has not been changed to the matched comparison. Listed in ``signoff/pending`` (third attempt).
   * - D2
     - Every corner converged only with chgtol 1e-16, about 1,030 timepoints an injecting cycle against about 650 at 1e-15. At the default chgtol the run stopped at the first close of the xu lift, also with 10 and 20 ns step limits, and a column job took 76 to 95 min of CI.
     - major
     - The close comes after a quiet stretch, so the step that crosses it is 10 to 25 ns long, and a failed Newton step is never recovered because the kit's compiled models restart from the failed iterate. Smaller lifts, two detector designs, slow cascode gate pull-offs and larger decoupling were tried in the circuit and still stopped at the default chgtol (design notes). The block runs and the column run now place a breakpoint every 5 ns around each window close, from the close that the bias run times at the corner, and solve at the default chgtol; the transistor run also places one every 2 ns for 30 ns after each clock edge of cycles 0 to 28, where the latch and its shifters switch. The 14 trim shifters, whose bits change in no run of the column subcircuit except while every node is reset, are a block of their own with a static view, which drives each trim bank through the shifter's own output inverter from an ideal latch node and takes about a quarter of the devices off every Newton iteration (every step of the model deck within 0.019 % of the shifters on transistors at tt, ss and ff). The sequencer's outputs reach the shifters as the bridges' 0.2 ns edges, without the 18 output cells that stood for the flow's. Inverter output cells and single-output shifters were tried and dropped, because they broke the runs at ff (design notes). The column job still takes more than the 25 min of CPU that the budget allows, because each firing cycle holds about 400 points of the column's own sequential events; it stands in ``signoff/pending``.
     - Column-subcircuit run of 40 firings at tt, ss, -20 C and ff, 70 C with the breakpoints (every earlier variant stopped). Transistor runs at the seven points outside signoff at fixed lines and trims (2026-12-21): at tt, 27 C and ss, -20 C 241,311 and 226,616 Newton iterations against 343,875 and 337,277, codes within one (README, run time). ``column`` bench at every corner in the clean-clone runs of .ci/run at commits 8c10661 and 5ace2f3 (2026-12-21, the same code): every run converged, with 205,943 to 275,268 Newton iterations, and in the run at commit 5ace2f3, with nothing else on the machine, a transistor run of 24.1 to 29.9 min and a column job of 28.0 to 35.5 min of CPU (against 220,299 to 293,812 iterations and 36.5 to 50.2 min of wall time a job at commit e04289f), still over the 25 min budget; .ci/run took 60.5 min (``signoff/pending``).
   * - D3
     - The block runs and the cidac bench ran ``tran 2n`` with no step limit, which caps the step at 2 ns.
     - minor
     - The shared control head of the block runs, which the cidac bench also uses, takes the column run's 100 ns step limit.
     - ``column`` and ``cidac`` benches at every corner (clean-clone runs of .ci/run at commits e04289f and 8c10661, 2026-12-21, README).
   * - D4
     - No row read the fine weights that the cidac bench prints, so a unit cell at twice its size, or a 32 cell at 1.0115 units a unit (0.37 LSB at the 32 transition), moved no row.
     - major
     - Row ``cidac_fine_weights`` holds every fine weight of each polarity within 0.1 unit of its multiple at every corner. Not met: the 64 cells read 0.6 to 0.8 unit short. With the preamplifier held far from balance they still read 0.5 to 1.0 unit short, so the shortfall is in the charges and not in the bench's reading, and with stiff bias lines 0.2 to 0.4 unit short, so the line's kick takes about two thirds of it (design notes). Three times the local decoupling was tried in a short deck only. The model's charge per weight and polarity, its mismatch draws and the coarse step's fall with xc are not built.
     - ``cidac`` bench at tt, ss and ff: 0.79, 0.69 and 0.81 unit (clean-clone run of .ci/run at commit 8c10661, 2026-12-21). Listed in ``signoff/pending``.
   * - D5
     - The ci-cell's switch sits in the cascode's gate, a departure from the specification's block list, and each firing draws about 6.3 fF a unit of gate charge from its bias line, so the weights hold only at a line condition that no document stated.
     - major
     - The design notes and the README (Bias lines) state the departure with its reason and the line condition: 10 kOhm source impedance and 0.6 pF of local decoupling a column on each line.
     - ``cidac`` bench at tt, which prints the 64 cells at 1, 10 and 100 kOhm a column (no row): 0.6 to 0.8 % more charge at 1 kOhm and 20.1 to 21.2 % less at 100 kOhm than at 10 kOhm (clean-clone run of .ci/run at commit 8c10661, 2026-12-21).
   * - D6
     - The d_cosim shim printed "Error: time reversal (A->B) in Icarus Shim VPI" in the column runs at ff, 70 C (116.51 us) and tt, -20 C (53.51 us). ngspice had stepped back by up to 0.8 ns after Icarus had advanced, and Icarus cannot step back, so it takes the inputs of that interval late. The bench ignored the message, so a conversion could have run on a control sequence that the analog solution no longer supports.
     - major
     - The column deck records the sequencer's inputs and outputs as events after the transient (eprvcd), and the bench replays the sequencer RTL in Icarus from the recorded inputs alone, with the run's trims. Every one of the 32 control and 16 status outputs must take the same values, and each edge must lie within 1 ns of the replay's edge once the 1 ns output delay of d_cosim is added to it. A clean replay agrees within 2 ps. A late input moves the outputs of its instant together, by less than the 1 ns delay and ramp that the bridges stand in for gate delays with, while dependent control edges are half a clock cycle apart, and a late input that changes a value fails at any shift. The bench prints the number of reversal messages, the mismatching edges and the largest shift, and fails on any mismatch, on a missing or unreadable record and on a replay that cannot run.
     - ``column`` bench at every corner. Replay tests (``tests/test_replay.tcl``): a recorded cosimulation of the wake-up and one conversion replays clean, a planted late, lost or flipped edge, a lost reset and other trims are caught, and a missing, empty, truncated or garbled record fails. The column bench's deck cut to its first conversion (78.5 us), with the bias lines and trims of the clean-clone run at commit 404693b, at tt, 27 C and tt, -20 C: no reversal message, 182 and 180 output edges, no mismatch and a largest shift of 2 ps in both, and the replay took under 0.1 s of CPU against about 1420 s for each run. Neither run met a reversal, so no run with a reversal message has been replayed yet.
   * - E6
     - A project script read the crossed configuration, ran its benches through ``signoff sim`` two at a time and judged every figure against the rows' limits into a verdict of its own: a runner and judge for what signoff checks.
     - major
     - ``make crossed`` runs ``signoff run`` on the crossed configuration, which judges its own rows; the script is gone. The crossings' misses stand in ``signoff/pending`` under the configuration's name, and the configuration now also carries ``cidac_fine_weights``.
     - ``make crossed`` (outside CI) on 2026-12-22 at commit 480359d: SIGNOFF OPEN after 14.6 min on 8 cores (77.6 min of CPU), with ``cidac_coarse_spread``, ``cidac_xd_floor`` and ``cidac_fine_weights`` open and the other 16 rows met at all four crossings; ``doc/crossed-corners.md`` quotes the verdict.
