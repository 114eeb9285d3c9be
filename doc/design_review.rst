Design review
=============

The sar_adc8 plan (the split-switched SAR, its bridge capacitor DAC, the
bootstrapped switches and the verification scheme) went through a design review before any
cell was drawn. The reviewers were given only the requirements, the plan, the
locked specification and the manual of signoff. They worked concrete cases
through it at the worst corner, and reported a fault only when they could show
its failing case. The plan carries the fixes of rows 1 to 8. Rows 9 and 10
come from a second review, by hand calculation on the plan. Rows 12 to 15 come
from a third review of the bridge-node reset and the array as drawn, with hand
calculations, a numpy model and small ngspice decks. The figures in rows 1 to
10 and 12 to 15 are the reviewers', from their own stand-in decks, not from
this project's layouts. Row 11 comes from this project's own extraction of
cap_array_bridge7 (``make fixtures``). Rows 16 to 20 come from a review of the
floorplan and the SAR logic, which built footprints from the project's own
finger-row and ring sizes, ran small ngspice decks with a stand-in StrongARM
fitted to the extracted comparator's 0.946 ns at ss_cold, and read both of the
kit's DRC decks.

The cells unit_cap, via_stack, ptap_ring, nwell_ring, reset_switch,
cap_array_bridge7, dac, input_pair, latch_pair, latch_pair_p and comparator
are built and checked by ``signoff run signoff/sar_adc8.toml`` (drc, lvs and
pex). The reports Capacitor DAC sizing (``make sizing``) and Comparator sizing
(``make comparator-sizing``) hold the hand sizing with a simulation beside
each figure. The weights bench
(``python3 -m hadtile.benches.weights``, run by signoff at five corners and 30
mismatch samples) measures the extracted dac for rows dnl, inl,
dnl_mismatch and inl_mismatch, and the comparator and kickback benches
measure the extracted comparator. No transistor-level bench of the whole
converter exists yet. Every bench or row in the last column that
is marked "not built yet" is on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 34 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - With monotonic up-switching the comparator common mode climbs from
       0.90 V to 1.71 V during a conversion. Over 13 mismatch seeds at tt a
       StrongARM (pair 8/0.15, latch 2/0.15) shifted its offset by -41 to
       +38 mV between those two levels, 22 mV rms or 1.7 LSB. The shift shows
       up as DNL at codes 63/64 and 127/128, which the weights bench
       (capacitors only) and the carry bench (no mismatch) cannot see.
     - Split-capacitor switching. Each even-unit bit is split in halves, and
       after a decision the higher side's VREF half falls while the lower
       side's VSS half rises, so the common mode stays within 57 mV above the
       input common mode. The offset change must stay within 0.1 LSB over 30
       samples (row offset_shift), with .noise run at both ends of the
       decision common mode.
     - Comparator bench on the extracted comparator (``signoff run``,
       2026-12-20): offset shift from 0.900 to 0.957 V at most 0.051 LSB
       over 30 samples of tt (sample 9), and .noise of the static case at
       both common modes, at most 0.036 LSB (ff_hot). The NMOS latch was
       widened to 2 x 2 um for this row (report Comparator sizing). Not
       built yet: the carry bench for row dnl_carry.
   * - 2
     - high
     - CI cannot finish in time. A 605-transistor stand-in with 988 parasitic
       capacitors took 18 to 26 s of ngspice time per 100 ns on one thread.
       A 256-point transistor-level FFT is then about 40 minutes per corner,
       and five corners plus the faults run well past 60 minutes.
     - The sndr row is computed from a transistor-level run of the extracted
       sampling front end for all 256 samples, converted by the numpy SAR
       loop with extracted weights, noise and offset. The whole converter
       runs at transistor level on the first 16 samples of the same sine for
       the codes and power rows. The full FFT moves to ``make fft-full``. CI
       uses KLU, C-only parasitics and a time table per check and fault, and
       must stay under 45 minutes on two cores.
     - Not built yet (doc/ci_time.md, dynamic bench for row sndr, converter
       bench for rows codes and power).
   * - 3
     - medium
     - The tail_half_width fault cannot be caught without starving the
       comparator. At ss and -20 C a half-width tail added 0.02 to 0.46 ns
       per decision, 0.3 to 2.1 ns per conversion, against the 7 ns needed to
       push a 38 ns design past the 45 ns limit.
     - None to the design, because it is never slowed down to catch a fault.
       The rule that the comparator leave no speed reserve was dropped. The
       sizing report computes the conversion time at ss with the tail at half
       width. If the timing bench does not catch the fault, it stays on the
       open list with its measured shift, for the reason given here.
     - The report Comparator sizing (``make comparator-sizing``): at ss and
       -20 C, with the output buffers and the logic's loads, the
       half-width tail adds 0.12 ns a decision, and the conversion goes
       from 36.4 to 37.3 ns against 45 ns, so the conversion time cannot
       catch the fault. On the extracted comparator a 0.5 LSB decision
       takes 1.490 ns at ss_cold (comparator bench, signoff spec run on
       branch buffers), which by the same count gives 43.0 ns.
       Not built yet (timing bench, fault tail_half_width).
   * - 4
     - medium
     - In the bootstrapped switch's discharge stack the middle node floats
       near 1.16 V while tracking. At ss_cold the cascode then sees 2.18 V at
       0.9 of full scale and 2.33 V with a 1.8 V input, and the switch sees
       2.1 V gate to drain for 0.2 ns as tracking starts. The planned voltage
       check only looked at the 0.9 full-scale sine.
     - A PMOS clamps the stack node to VDD while tracking, the gate falls
       before that node at the end of tracking, and the gate's rise is
       limited. The voltage check adds static inputs at 0 V and 1.8 V and a
       full-scale step, at all five corners.
     - Device voltage bench (``python3 -m hadtile.benches.device_voltage``, command
       bench device_voltage of the project rows max_terminal_v,
       max_forward_v and track_error_lsb), run by signoff at the five
       corners on the extracted bootstrap_switch (``signoff run`` on commit
       04669e0, 2026-12-21): at most 1.954 V between any two terminals,
       body included (M18 at ss_cold), at most 0.285 V forward (M6 at
       ss_cold), with every isolated p-well's junction to its deep n-well
       judged, and OUT within 0.004 LSB of IN at the end of tracking. The
       boosted nfets sit in three isolated p-wells, and the stack node
       LOWER is held by an nfet follower of UPPER in place of the PMOS
       clamp, because a clamp to VDD leaves LOWER 0.38 V above UPPER at a
       low input (report Body terminals of the bootstrapped switch,
       ``make bootstrap-bodies``, which also keeps the attempts that
       failed).
   * - 5
     - medium
     - A run that starts from its DC operating point with CLKS high has an
       empty bootstrap capacitor. At ss_cold the first sample comes out -8 LSB
       wrong at 1.31 V and -22 LSB wrong at 1.50 V, which would fail the
       carry and codes rows for a reason that is not in the design.
     - Every transistor-level bench begins with CLKS low and one dummy
       conversion, and measures from the next. A self-test converts a static
       near-full-scale input twice in a row and requires equal codes at every
       corner.
     - hadtile/benches/clock.py drives CLKS low for a 45 ns hold phase and
       one dummy conversion and measures from 95 ns
       (tests/test_bench_header.py). The device voltage bench and the
       switch study use it. Not built yet: the bench self-test, which needs
       the converter.
   * - 6
     - high
     - The bridge node had no DC path. The ngspice operating point failed on
       it with a singular matrix, and KLU hung there. On silicon it would
       carry charge from one conversion into the next.
     - The bridge node is sampled through its own switch, driven by the same
       boosted gate. Row 9 questions the level it is sampled to.
     - signoff lvs of the dac: each bridge node has its reset nfet to VCM
       (row 9's fix). The reset's settling is in the report Capacitor DAC
       sizing, section Reset of the bridge node (ngspice at ss, -20 C).
       Not built yet: the weights bench (next issue).
   * - 7
     - low
     - The benches tracked for 8 ns and left 42 ns for the conversion, so a
       design converting in 42 to 45 ns would fail SNDR while meeting the
       timing row.
     - Track for 5 ns and give the conversion the full 45 ns.
     - Not built yet (converter bench, timing bench).
   * - 8
     - low
     - A StrongARM used about 0.36 pJ per decision, 58 uW at 20 MS/s, where
       35 uW had been budgeted.
     - The comparator is budgeted at 60 uW, and the total becomes 175 uW,
       still below the 250 uW limit.
     - Not met: the blocks wired together on transistors already draw
       more than 250 uW at tt. Not built yet: the converter layout and
       the converter bench for row power.
   * - 9
     - high
     - The bridge nodes swing past both rails. At code 240 (+112.5 LSB) the
       P and N bridge nodes sample 1.61 V and 0.19 V, and four P-higher
       decisions take them to 1.52 V and 0.29 V. Each LSB-side unit moves a
       bridge node by about VREF x Cu / 8 Cu = 0.225 V. When the next three
       decisions find N higher, four units rise on P and three fall on N, so
       the P node reaches about 2.4 V against a grounded switch gate and the
       N node about -0.39 V, where its switch conducts and leaks DAC charge
       (worst at ff_hot). Full-scale inputs never reverse the decisions, so
       the planned voltage bench misses it.
     - Each bridge node is reset to a 0.9 V VCM port through a plain nfet
       while tracking, 8 um wide so that it settles in the 5 ns track phase
       at ss and -20 C. The device voltage bench and the converter bench must
       include codes 0, 15, 240 and 255.
     - dac cell, signoff lvs (reset nfets BRIDGEP and BRIDGEN to VCM). The
       report Capacitor DAC sizing bounds the residual that repeated
       full-scale codes leave (a bridge-node peak of 1.820 V from the
       simulated residual). The device voltage bench (row 4) measures the
       swing itself on the extracted dac: 0.22 to 1.70 V at codes 0 and 255
       (ss_cold, CI of f3192ab).
   * - 10
     - medium
     - The sndr row can pass while the transistor-level converter is near
       40 dB. If half of all samples were one LSB wrong, that adds 0.71 LSB
       rms (9 mV). With 3.7 mV of quantisation and 1.6 mV of comparator
       noise the error is 9.9 mV against a 1.03 V rms signal, about 40 dB.
       The codes row forgives one LSB and the carry rows test four codes
       only, so the sndr and codes rows still pass.
     - No release is cut unless the transistor-level FFT of
       ``make fft-full``, with noise, reaches 45 dB at all five corners.
     - Not built yet (``make fft-full``).
   * - 11
     - high
     - Found while drawing cap_array_bridge7. With the LSB units interleaved
       in one 7 x 7 grid about its centre and met4 top-plate lines in the
       row gaps, Magic's extraction gave LSB-side bottom plates up to
       0.47 fF (B2H) onto the MSB node. Such a coupling bypasses the bridge
       and counts eight times, so B2H, worth 1 LSB, was 0.4 LSB heavy. The
       bridge unit's own plate, which is on the MSB node, added 0.15 to
       0.22 fF to its LSB neighbours in the same way. Magic also counts met4
       or met5 above a capm as coupling to its bottom plate, so every unit
       carries 0.75 to 0.82 fF of wiring over its 9.25 fF.
     - The LSB units sit in their own 4 x 2 block, common-centroid about its
       centre, behind a column of dummies that holds the bridge unit, so
       only dummies stand beside the bridge. Top plates rise through via4 in
       the row gaps to one met5 line a column, and every row gap of a column
       holds a landing. The 7 to 10 % excess over 9.25 fF stays open as a
       listed miss against the 5 % hand comparison.
     - tests/test_extraction.py and tests/test_dac.py on the committed
       extractions (no bottom plate above 0.01 fF onto the other node). The
       report Capacitor DAC sizing compares the wiring with a hand figure.
   * - 12
     - high
     - Cb = Cu + Cpb/7 counts only Cpb, but every capacitance between the
       MSB node and the bridge node adds to Cb. About 0.6 fF of line beside
       line gave a ratio of 1.046, DNL 0.32 and INL 0.60 LSB.
     - The bridge is sized from the total extracted capacitance between the
       two nodes, MiM and wiring, against Cu_M (7 Cu_L + Cpb) / (8 Cu_L -
       Cu_M), with the switch drain in Cpb.
     - Report Capacitor DAC sizing, section Bridge capacitor, on
       tests/cases/dac.extracted.spice: 12.864 fF drawn against 12.864 fF
       needed, and the ratio from ngspice on the extracted dac within 0.05 %
       of the hand ratio. Weights bench on the extracted dac (``signoff run
       --only spec,goals``, 2026-12-20): DNL 0.024 LSB and INL 0.047 LSB at
       tt without mismatch.
   * - 13
     - medium
     - A bridge corrected by a larger MiM is exact at one MiM corner only,
       because Cpb is wiring. DNL -0.10 and +0.13 LSB next to every multiple
       of 16 at cap high and cap low.
     - The bridge is one plain unit, and the Cpb/7 part is a met4 plate of
       the bridge node between a met5 strip and a met3 plate of the MSB node,
       wiring like Cpb itself.
     - Report Capacitor DAC sizing: ratio error +0.00 % at nominal, +0.02 %
       at cap high and -0.04 % at cap low, and ngspice ratios at tt, ss with
       cap high and ff with cap low. The switch drain moves with process.
       Weights bench at all five corners (same run): DNL 0.024 to 0.068 LSB
       and INL 0.047 to 0.104 LSB, the worst at ff_cold.
   * - 14
     - medium
     - Every unit 8 % high within 0.1 fF is not enough. A systematic 0.1 fF
       on one row, with bit 64 on rows 1 and 4 only, gave DNL -0.32 LSB at
       codes 128/129.
     - Each half of bits 64 and 32 has one unit in every row and column of
       the MSB block (a Latin square), bit 4 one unit in every LSB row, and
       every row gap of a column holds a landing. The MSB block's right
       edge column carries a met5 stub of the MSB node over each unit's end
       pad. The per-unit spread is measured on dac_units, one side with
       every unit on its own net.
     - Report Capacitor DAC sizing, section Unit spread: the right edge
       column's missing neighbour term (0.18 fF, from the unit_alone and
       unit_beside extractions) left that column 0.13 fF low, and the
       weights bench found DNL 0.186 LSB at ff_cold from it (first run of
       the bench, on the layout of commit 04eb486). A met5 stub over each
       edge unit's end pad brings the column within 0.014 fF of the mean
       and the MSB spread to 0.085 fF. Weights bench (same run as row 12):
       DNL 0.068 LSB, worst of five corners, against the project goal of
       0.15 LSB, and 0.152 LSB over 30 mismatch samples. The LSB units
       beside the bridge column stay 0.057 fF low (listed miss
       hadtile:miss:unit_spread).
   * - 15
     - low
     - With the VCM reset the bridge nodes swing farthest at codes 0/1 and
       254/255 (1.80 V at tt, 1.82 V at cap high), not at 240 and 15.
     - The device voltage bench adds codes 0 and 255 from differential
       over-range inputs.
     - Device voltage bench (row 4), codes 0, 15, 240 and 255 with the
       bottom plates stepped through each code's SAR sequence: the bridge
       nodes reach 1.664 V at tt and 1.699 V at ss_cold, 0.22 V at the
       lowest, and the dac's devices stay within 1.825 V (CI of f3192ab).
   * - 16
     - high
     - The switch cannot meet 50 x 22 um (1,100 um2). Its three wells, each
       in its own deep n-well 6.3 um from the next, need about 64 um side by
       side (70 um with the boost capacitor's dummies), at least 1,250 um2
       before the twelve devices outside the wells, and UPPER and LOWER
       cannot stack in 22 um.
     - BOTTOM and LOWER, both on VDD, share one deep n-well with an n-well
       divider, the MOS boost capacitor drops its dummies, and the budget
       is 1,300 um2 within 60 x 22 um.
     - signoff area of bootstrap_switch (``signoff run
       signoff/sar_adc8.toml --only drc,lvs,pex`` at commit 051387c):
       52.48 x 21.82 um, 1,145 um2, with BOTTOM and LOWER in one deep
       n-well split by an n-well divider (``dnwell.draw_divided_ring``)
       and UPPER beside them; drc, lvs and pex pass. Device voltage bench
       on that extraction (``--only spec`` at commit 254c32a, same
       layout): max_terminal_v 1.909 to 1.953 V and max_forward_v 0.250 to
       0.275 V over the five corners, both met. tests/test_bootstrap_switch.py
       extracts the flattened cell with Magic and finds every nfet's body
       on its own well's net.
   * - 17
     - medium
     - The decision time of the budget was measured with 5 fF on VALID and
       2 fF on each output. VALID clocks about 16 flip-flops (about 70 fF),
       so at ss_cold the decision grows to 1.39 ns with 60 fF and to
       2.10 ns with 15 fF more on each output, and the conversion reaches
       46.3 ns.
     - Minimum inverters at the comparator buffer VALID, OUTP and OUTN, the
       comparator bench loads those buffers as the logic does, and the
       clock fanout is counted in the register line of the bit cycle.
     - The comparator drives OUTP and OUTN through inverters on the
       opposite latch nodes and VALID through two inverters (doc/cells.md,
       comparator), and its bench loads them with 15 fF and 70 fF. On the
       extraction a 0.5 LSB decision takes 1.490 ns at ss_cold (signoff
       spec run on branch buffers, 2026-12-21) against 2.10 ns unbuffered,
       but above the 1.0 ns of the bit cycle. The SAR logic's schematic
       clocks eight flip-flops on VALID through two inverters. With a
       stand-in comparator at the buffered decision times, its bench on the
       schematic converts in 30.12 ns at ss_cold (``make sar-logic-bench``
       on commit db83cac), and the report DAC settling sizing gives
       39.51 ns at ss_hot with the chain that it sizes. The timing bench
       stands on the pending list as hadtile:bench:timing, with row
       conversion_time as sar_adc8:spec:conversion_time.
   * - 18
     - medium
     - The plan kept only n-wells on another net 4.5 um from the logic's
       deep n-well, but both kit decks check nwell.7 whatever the net. A VDD
       n-well of the comparator 2 um from the logic's VDD deep n-well fails
       drc, and under the comparator only about 4 um of the bottom band is
       left.
     - Every n-well that does not merge into the deep n-well's own band
       stays 4.5 um from it, and the logic goes beside the comparator or
       under it in a narrow strip.
     - Not built yet: drc of sar_logic and sar_adc8 (pending rows
       hadtile:cell:sar_logic and hadtile:cell:sar_adc8). bootstrap_switch
       keeps the same rule inside its own cell, checked by its generator
       (check_wells) and by signoff drc.
   * - 19
     - low
     - The stretch arrangement (41 um tall, switches in 18 um slots beside
       the arrays) is impossible on the plan's own budgets: the dac, the
       switches and the logic take 8,504 um2 against 6,560 um2, and the
       BOTTOM well's narrow side is at least 19.5 um.
     - The 41 um arrangement is dropped. The stretch row area_stretch is
       still measured and printed, and the project's own goal is
       0.0105 mm2.
     - Not built yet: signoff's area of sar_adc8 (pending row
       sar_adc8:spec:area). The project goal of 0.0105 mm2 is added with the
       converter layout.
   * - 20
     - low
     - A centre gap of 17 um (dac 118 um wide) leaves 2.83 um each side of
       the comparator, less than a shielded bus (3.50 um) with its 1.6 um of
       met5 spacing to the array.
     - The dac's budget is 125 um wide with the gap.
     - Not built yet: signoff's width and area of sar_adc8 (pending rows
       sar_adc8:spec:width and sar_adc8:spec:area). The dac is 105.00 um
       wide today, with a 4 um gap.

The reviewers also checked and found sound the one-eighth bridge weights and
the bridge size Cb = Cu + Cpb / 7, the unit capacitance and its 0.22 % mismatch,
a 30-sample peak DNL of 0.11 LSB and INL of 0.12 LSB from the capacitors alone,
the kT/C and SNDR budget (47.4 dB), MSB settling at ss in 0.49 ns with a 4 um
driver, switch leakage of a few pA, and the 7 x 7 unit grid (23.2 um square)
inside the 75 um height, which row 11 replaced by a 6 x 9 grid of 50.5 x 20.1 um
(22.9 um tall with the bridge trim below it). A KLayout DRC run of that grid took 16 s, and both
capacitor faults gave a DNL of 1 LSB or more.
