Design review
=============

The plan was reviewed before design work by reviewers who took no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases S1 to S3. The table keeps each finding with its failing case, its severity, the fix taken in the design and the bench or run that covers it. A finding whose cover is not built yet says so, and the part stands in ``signoff/pending``.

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
     - Not built yet. The calibration search and the model's calibration with planted offsets of -5, 0 and +5 LSB cover it once they exist.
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
     - Trims are preloaded as the sequencer's initial state, and the column bench saves only the nodes it measures.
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
     - Not built yet. The calibration search must spread its trials over 1 LSB with pedestal-trim dither and decide each bit from the sum of signed differences, and the model must run the same algorithm.
     - Listed in ``signoff/pending`` with the calibration logic and the model.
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
