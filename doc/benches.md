# Benches

The benches measure extracted cells at transistor level in ngspice. signoff runs each one as a command bench on the extracted netlist of its own cell, at the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, where matching matters, at 30 mismatch samples of tt. Each printed figure that has a row is held against its limit in the sign-off configuration (signoff/sar_adc8.toml), which includes the specification's limits. You can also run a bench by hand with your own header and netlist, as shown under each bench.

The benches share their plumbing in hadtile/benches/. command.py takes the header, netlist and run folder from the command line or from signoff's environment, runs each deck in ngspice in batch and prints the figures. An error line in the ngspice log fails the run even when ngspice exits with 0. clock.py writes the sample clock of the device voltage bench and the switch studies, which starts in hold, and waveforms.py reads ngspice raw files.

## weights

The weights bench measures the extracted dac as the converter uses it. It resets both bridge nodes to VCM through the dac's own switches, leaves both top nodes floating on 1 GOhm to VCM, and steps each of the 24 bottom plates in turn by VREF (1.8 V) for 1 ns. The step of each top node, read in ngspice, is that plate's weight, and the other top node's step is taken off it. The numpy SAR loop of the split-capacitor scheme (hadtile/benches/sar.py) then finds every code edge by bisection and prints DNL and INL on an end-point fit.

signoff runs it as the command bench `weights` on the dac's extracted netlist, at the five corners for rows dnl and inl and at 30 mismatch samples of tt for rows dnl_mismatch and inl_mismatch. Two project goals hold DNL at 0.15 LSB and INL at 0.25 LSB without mismatch, so that mismatch and the comparator keep their share of the budget. Each run writes its weights to build/weights/CORNER.json (CORNER_sample_SEED.json for a sample), which later benches and the behavioural model read.

| Figure | Printed as | Meaning |
|---|---|---|
| Peak DNL | dnl_peak_lsb, dnl_code, dnl_signed_lsb | Largest code width error of codes 1 to 254, its code and sign |
| Peak INL | inl_peak_lsb, inl_code, inl_signed_lsb | Largest edge error of edges 1 to 255 against the line through the end edges |
| LSB | lsb_mv | End-point LSB at the top nodes, differential |

Results of `signoff run signoff/sar_adc8.toml --only drc,lvs,pex,spec,goals` on 2026-12-20, the commit that adds the bench:

| Corner | DNL (LSB) | INL (LSB) | LSB (mV) |
|---|---|---|---|
| tt | -0.024 at 224 | -0.047 at 49 | 12.83 |
| ss_cold | +0.039 at 127 | +0.053 at 195 | 13.03 |
| ss_hot | +0.045 at 127 | +0.060 at 195 | 13.03 |
| ff_cold | -0.068 at 32 | -0.104 at 241 | 12.59 |
| ff_hot | -0.062 at 224 | -0.093 at 241 | 12.59 |
| tt, worst of 30 samples | 0.152 (sample 10) | 0.126 (sample 20) | |

The limits are 0.5 LSB (DNL) and 0.75 LSB (INL). To run the bench yourself:

```
make weights                      # every corner and sample, through signoff sim
python3 -m hadtile.benches.weights --header H.spice --netlist dac.spice --folder build/weights/run
```

The header holds the models and corner (signoff's own, or `hadtile.spice.corner_header`). The bench exits non-zero when ngspice fails, a step is missing or unreadable, or a weight is not positive. tests/test_weights.py checks the SAR loop against hand rules (a bit 8 error e gives DNL of 8e at codes 15, 16, 31 and 32, and an LSB-side error e gives -7e at every multiple of 16 and the code below it) and the bench's weights against the two-node hand model of the report: within 0.2 % on every weight, and within 0.01 LSB on DNL and INL. The LSB-side weights read 0.04 to 0.13 % above the hand model, because the reset switch's drain junction sees the whole step.

Three planted faults test the bench: msb_unit_dropped (one unit of bit 64 taken out) fails row dnl, and bridge_large (a second bridge unit) fails rows dnl and inl, as the entries bridge_large_dnl and bridge_large_inl.

## comparator

The comparator bench measures the extracted comparator at the lowest and the highest common mode of its decisions, 0.900 V and 0.957 V. The offset is found by bisection over the differential input, from -60 mV to +60 mV in 16 halvings, which leaves a bracket of 1.8 uV. Every step strobes the comparator once from its precharged operating point and reads the sign of OUTP - OUTN 2 ns after the CLK edge. A decision of a few uV passes the latch and the output buffers well after the 0.5 LSB decision time, which is 1.49 ns at ss_cold. The bench loads the outputs as the SAR logic does, with 15 fF on each of OUTP and OUTN (the registers' data inputs) and 70 fF on VALID (about 16 flip-flop clocks with their wiring), in every deck. Only the input sources change between steps (ngspice `alter`), so a mismatch sample stays the same through the run.

The noise comes from .noise on the static case of the report [Comparator sizing](comparator_sizing.md): CLK high, both inputs at the common mode, and DP, DN and both latch nodes (LATCHP, LATCHN) held at VDD through 1 MH inductors, which are open across the band. The buffered outputs are left free. Only the input pair drives its drains then, as at the start of a decision. The input-referred noise of V(DP) - V(DN) is integrated from 1 kHz to 1/(2T), where T is the integration time of a 0.5 LSB decision simulated in the same corner by the report's timing bench. The bench reads DP, DN, LATCHP and LATCHN inside the extracted subcircuit, so the layout must keep those net names.

signoff runs it as the command bench `comparator`, at the five corners for the stretch row comparator_noise and at 30 mismatch samples of tt for row offset_shift. The bench exits non-zero when ngspice fails, a figure is missing or unreadable, an end of the bisection does not give a full decision of its own sign, or the integration time is not between 1 ps and 1 ns.

| Figure | Printed as | Meaning |
|---|---|---|
| Offset | offset_low_mv, offset_high_mv | Differential input at which the decision changes, at 0.900 V and 0.957 V |
| Offset shift | offset_shift_lsb | Difference of the two offsets, absolute |
| Noise | noise_low_mv, noise_high_mv | Input-referred rms noise at each common mode |
| Worst noise | noise_lsb | The larger of the two |
| Decision | decision_ns, integration_ps, noise_band_ghz | Strobe to VALID at 0.5 LSB, the integration time T and the band's upper edge |
| LSB | lsb_mv | 12.7 mV, the LSB of the figures above |

Results of `signoff run signoff/sar_adc8.toml --only drc,lvs,pex,spec` on branch buffers (2026-12-21), on the extracted comparator with its output buffers and the loads above:

| Run | Offset at 0.900 / 0.957 V (mV) | Shift (LSB) | Noise (LSB) | Decision (ns) |
|---|---|---|---|---|
| tt | -0.695 / -0.783 | 0.0069 | 0.031 | 1.053 |
| ss_cold | -0.547 / -0.620 | 0.0058 | 0.027 | 1.490 |
| ss_hot | -0.669 / -0.733 | 0.0050 | 0.033 | 1.272 |
| ff_cold | -0.748 / -0.867 | 0.0094 | 0.030 | 0.865 |
| ff_hot | -0.869 / -0.966 | 0.0076 | 0.036 | 0.819 |
| tt, 30 samples | 7.1 rms, largest -15.0 | 0.052 largest (sample 9), 0.023 rms | 0.031 to 0.032 | |

The limit of row offset_shift is 0.1 LSB, and the stretch row comparator_noise allows 0.25 LSB. Without the buffers, with 2 fF on each output and 5 fF on VALID, the same bench gave a largest shift of 0.051 LSB and decisions of 0.635 ns at tt and 0.946 ns at ss_cold (signoff run of 2026-12-20). The buffers leave the shift and the noise where they were and move the offset without mismatch by about -0.8 mV, because the latch nodes now carry the output buffers' tracks and are no longer alike. An offset is common to every code edge.

The decision time at ss_cold is 1.490 ns against 0.946 ns unbuffered with the old loads and 2.10 ns unbuffered with the logic's loads ([Design review](design_review.rst), row 17). At ss_cold LATCHN crosses VDD/2 0.69 ns after the strobe, DONE 1.11 ns, OUTP 1.02 ns and VALID 1.49 ns, measured in a copy of the timing deck on the same extraction. The 1.0 ns that the plan's bit cycle gives the comparator at ss_cold is therefore not met. The latch takes 0.69 ns, the NAND 0.42 ns more and the two buffer stages 0.38 ns. Each latch node carries 31 to 32 fF of wiring (26 fF before the buffers), so it falls slowly through the NAND's threshold. The extracted comparator decides more slowly than its schematic (0.657 ns at ss_cold in the report [Comparator sizing](comparator_sizing.md)), because DP, DN and the latch nodes carry 23 to 32 fF of wiring. Its noise is lower for the same reason. The report Comparator sizing compares the .noise figure once with a transient S-curve under trnoise, on the schematic.

## kickback

The kickback bench hangs the comparator on the top nodes of the extracted dac, with the comparator bench's loads on its outputs and VALID. The bottom plates are held at their tracking levels (H halves at VREF, the rest at VSS), the bridge nodes are reset to VCM and opened at 0.5 ns, and the top nodes float on 1 GOhm at a decision common mode with a differential input of +0.5 LSB or -0.5 LSB. CLK rises at 1 ns and stays high for 1.5 ns, long enough for the extracted comparator to decide at ss_cold. The bench reads the differential top-node voltage 4.5 ns later, just before the next strobe of a bit cycle, less its value just before the first strobe. It runs at both decision common modes and both input signs and prints the largest change as kickback_lsb, for the stretch row kickback.

signoff gives a command bench only the netlist of its own cell, so the bench reads the dac from tests/cases/dac.extracted.spice, which is committed with the layout and renewed by `make fixtures`. build/extracted/dac.spice is written only by `signoff extract`, which neither `make` nor `make test` runs. Give `--dac` to use another extraction.

| Figure | Printed as | Meaning |
|---|---|---|
| Kickback | kickback_lsb | Largest differential top-node change left at the next strobe |
| Each case | kick_low_plus_mv, kick_low_minus_mv, kick_high_plus_mv, kick_high_minus_mv | The change at each common mode and input sign |
| Peak | kick_peak_mv | Largest differential excursion during the strobes |

In the same signoff run on branch buffers kickback_lsb is 0.0028 at tt and 0.0012 to 0.0042 at the five corners (ff_hot largest), against 0.05 LSB for the stretch row, as it was without the buffers. The peak during a decision is 6.8 to 10.1 mV, and the precharge takes almost all of it back. tests/test_comparator_bench.py puts a charge of 1 fC on TOPP between the strobes and requires the top-node step within 10 % of the hand model's charge over the 176.9 fF MSB node.

To run either bench yourself:

```
python3 -m hadtile.benches.comparator --header H.spice --netlist comparator.spice --folder build/comparator/tt
python3 -m hadtile.benches.kickback --header H.spice --netlist comparator.spice --folder build/kickback/tt
```

The header can be signoff's own or the lines of `hadtile.spice.header_lines(corner, seed)`, which write the kit's library section out as plain includes and turn mismatch on for a seed. ngspice reads every section of sky130.lib.spice on a `.lib` line, which takes about 10 s, against under 1 s for the includes.

## device_voltage

The device voltage bench (hadtile/benches/device_voltage.py, checks in hadtile/benches/voltage_check.py) runs the extracted bootstrap_switch, one per side with 176.9 fF on OUT, with static inputs at the rails (VINP at 0 V and VINN at 1.8 V, and the reverse) and a full-scale step, and the extracted dac (tests/cases/dac.extracted.spice) at codes 0, 15, 240 and 255 with its bottom plates stepped through each code's SAR sequence. Every run starts with the shared bench header (hadtile/benches/clock.py): CLKS low for one hold phase and one dummy conversion, and the bench measures from the next tracking phase ([Design review](design_review.rst), row 5). It reads every device and its terminals from the netlists and prints max_terminal_v, the largest voltage across any two terminals of any MOS (body included) or MiM, and max_forward_v, the largest forward bias of a source or drain junction or an n-well, with the device and case on stderr. An isolated p-well's junction to its deep n-well has no device in the extracted netlist, so the bench takes the net of each well's deep n-well from the cell's own table (`DEEP_WELLS` in hadtile/blocks/bootstrap.py) and judges that junction as well. An nfet body off VSS without an entry, or an entry without an nfet, stops the bench. It also prints track_error_lsb, the largest difference between OUT and IN of the rail and step cases at the end of each tracking phase, in LSB of 12.7 mV, so that a switch which stops boosting cannot pass by keeping its voltages low. The project's rows allow 1.98 V, 0.3 V and 0.25 LSB.

With M21 added to the switch and its delay doubled, `signoff run signoff/sar_adc8.toml` on commit 04669e0 (2026-12-21) gives max_terminal_v of 1.902 to 1.954 V and max_forward_v of 0.269 to 0.285 V at the five corners, both on the switch (see bootstrap_switch in [Cells](cells.md#bootstrap_switch)), and track_error_lsb of 0.0007 to 0.0040 LSB. No isolated p-well is the worst junction. The dac's own devices reach 1.823 V at tt.


## logic

The logic bench (hadtile/benches/logic.py) characterises one SAR logic cell at a time. signoff runs it as the command bench `logic_CELL` on the cell's extracted netlist at the five corners, for example `python3 -m hadtile.benches.logic flip_flop`. The cell's ports are tied by name, so the extracted port order does not matter. Every input is a ramp of 50 ps, and each output drives a fanout of four: four inputs of the same cell, the other input of nand2 or nor2 at its non-controlling level, or four inverter_x1 for flip_flop and plate_driver. The inverter_x1 load is read from build/netlist/inverter_x1.spice (`--load` names another), because signoff gives a command bench only the netlist of its own cell. The loads have a supply of their own, so that the energy counts only the cell.

| Figure | Printed as | Meaning |
|---|---|---|
| Function | function_errors | Input vectors whose output ends more than 10 % of the rail from its level: every input combination, and for flip_flop 24 slots through reset with CLK low and high and through D at 0 and 1 on rising edges |
| Delay | rise_ps, fall_ps | 50 % to 50 % into the fanout of four, the worse of every input's arc, from CLK for flip_flop |
| Energy | energy_fj | Charge from VDD (VREF for plate_driver) over one output rise and fall, times the rail, halved |
| Input | input_ff | Charge of a full swing of A (D for flip_flop) over twice the rail, with the output switching |
| Flip-flop timing | clock_to_q_ps, setup_ps, hold_ps, clock_ff | The worse clock to Q, setup and hold by bisection to 5 ps for D rising and falling, and the CLK input |
| Hold of state | hold_state_errors | Copies of flip_flop, one with Q high and one low, whose Q leaves 10 % of its rail during 45 ns with CLK and R low and D at the other level |
| Settling | settle_ns, tau_ns | plate_driver from its input's 50 % point until a full VREF step into 40 fF stays within 1/1280 of the step, and the time constant of the tail between e^-3 and e^-6, each the worse of both steps |

A setup search passes when Q ends within 10 % of the new level 1.5 ns after the edge, and a hold search when Q keeps the level that D had at the edge. Both ends of every bracket are simulated first and must fail and pass, so that a search which never crosses its edge stops the bench. The four searches (setup and hold, D rising and falling) share each ngspice run. The plate driver's deck uses reltol 1e-5, because its settling band of 1.4 mV is close to the default tolerance.

The project's rows hold function_errors of every cell at 0 (logic_CELL_function), hold_state_errors at 0 (logic_flip_flop_hold_state) and settle_ns at 2.0 ns (logic_plate_driver_settle). In `signoff run signoff/sar_adc8.toml --only drc,lvs,pex,spec` on commit d7f6266, the seven extracted cells pass drc, lvs and pex, and all nine rows are met at the five corners: no function or hold of state error, and settle_ns of 1.331 ns at worst (ss_hot). The bench exits non-zero when the netlist is missing, holds no subcircuit of the cell, no .ends or no nfet_01v8 or pfet_01v8, when ngspice fails or a measurement is missing or unreadable, or when a delay is not positive. The figures at the five corners are in [SAR logic cells](logic_cells.md), which `make logic-report` writes. To run the bench yourself:

```
python3 -m hadtile.benches.logic nand2 --header H.spice --netlist nand2.spice --folder build/logic/nand2
```

tests/test_logic_bench.py checks the bench's own code: the rail limit on both sides of 10 %, the worst delay in either order, the bisection on a made-up response, and the failures on a missing or garbled netlist, a missing measurement and a cell of the wrong sense.


## sar_logic

The SAR logic bench (hadtile/benches/sar_logic.py) runs sar_logic through a list of conversions with a stand-in for the comparator. It runs now on the schematic netlist, and it is written as a command bench, so that signoff can run it on the extracted cell once the layout exists. The stand-in lives only in the bench's deck. It senses CLKC, and two lossless lines delay that level by the comparator's decision time and by its reset time, so that VALID rises the decision time after CLKC rises and falls the reset time after CLKC falls. An XSPICE shift register counts the strobes of each conversion, CLKS high clears it, and the count selects the decision that raises OUTP or OUTN with VALID.

| Corner | Decision time of the stand-in (ns) |
|---|---|
| tt | 1.053 |
| ss_cold | 1.490 |
| ss_hot | 1.272 |
| ff_cold | 0.865 |
| ff_hot | 0.819 |

The decision times are those of the comparator bench on the extracted comparator with its output buffers and the logic's loads (see comparator above). No bench measures the comparator's reset yet, so the stand-in resets in 0.5 ns, the bit-cycle budget, at every corner. Each decision comes from a code of tests/cases/logic_codes.txt, one code a line, most significant decision first. The list holds 0, 1, 15, 16, 63, 64, 85, 127, 128, 170, 240, 254 and 255, and the behavioural model reads the same file.

Each code takes one 50 ns period of CLKS, 5 ns high and 45 ns low, and the run starts with CLKS high. Every bottom plate is loaded with 10 fF for each of its units (40 fF for a half of bit 64), and D7 to D0 and RDY with 5 fF each. VDD and VREF have their own sources.

| Figure | Printed as | Meaning |
|---|---|---|
| Conversion | conversion_ns | CLKS falling to RDY rising, 50 % points, the worst over the codes |
| First strobe | first_strobe_ns | CLKS falling to the first CLKC rising, the worst over the codes |
| Settling window | strobe_delay_ns | VALID rising to the next CLKC rising, the least over every decision and code |
| Energy | energy_vdd_pj, energy_vref_pj | Charge from VDD and from VREF over one whole period, times the supply, the mean over the codes |
| Codes | code_errors | Conversions whose D7 ... D0, read 0.1 ns before CLKS rises, differ from the list's code or sit more than 10 % of the rail from a level |
| Plates | plate_errors | Plate levels more than 10 % of VREF from the split-capacitor scheme's, read just before each strobe and at the end of the period, plus nine for a conversion without exactly eight strobes |

The bench exits non-zero when code_errors or plate_errors is not zero, when the netlist is missing, lacks a port of sar_logic or holds no transistor, when the code list is missing or holds a line that is not a code from 0 to 255, when the corner has no decision time, when ngspice fails or stops early, or when RDY never rises. The corner comes from `--corner` or signoff's SIGNOFF_CORNER.

`make sar-logic-bench` writes the schematic netlists and runs the bench on build/netlist/sar_logic.spice at the five corners, five ngspice runs at once, each in its own folder under build/sar_logic/. One corner takes about 4 minutes on one thread. On commit db83cac it gives:

| Corner | conversion_ns | first_strobe_ns | strobe_delay_ns | energy_vdd_pj | energy_vref_pj | code_errors | plate_errors |
|---|---|---|---|---|---|---|---|
| tt | 25.10 | 0.394 | 2.212 | 4.153 | 0.750 | 0 | 0 |
| ss_cold | 30.12 | 0.457 | 2.412 | 4.096 | 0.749 | 0 | 0 |
| ss_hot | 29.68 | 0.442 | 2.589 | 4.234 | 0.754 | 0 | 0 |
| ff_cold | 21.53 | 0.348 | 1.950 | 4.113 | 0.747 | 0 | 0 |
| ff_hot | 22.00 | 0.333 | 2.068 | 4.495 | 0.804 | 0 | 0 |

Every code and every plate is right at the five corners. The slowest conversion, 30.12 ns at ss_cold, is 8 ns under the 38 ns design target, but it holds only the stand-in's comparator and its assumed 0.5 ns reset. The settling window at ss_cold meets the present target of 2.4 ns by 12 ps, and the 2.277 ns that the report DAC settling sizing simulates for the largest step at ss_cold by 135 ps. At tt the logic draws 4.15 pJ from VDD a conversion, 83 uW at 20 MS/s against the 80 uW budgeted for the SAR logic and its clock, and 0.75 pJ from VREF (15 uW against 15 uW). The energy from VREF charges the grounded plate loads, which stand in for the array. The first strobe comes 0.34 to 0.46 ns after CLKS falls. No bench checks yet that the sampling switches have opened by then.

To run one corner yourself:

```
python3 -m hadtile.benches.sar_logic --corner ss_cold --header H.spice --netlist build/netlist/sar_logic.spice --folder build/sar_logic/ss_cold
```

tests/test_sar_logic_bench.py checks the bench's own code: the code list and its refusals, the plate levels of the scheme, a bit just past either 10 % limit, a made-up conversion read clean and with a plate moved the wrong way, a strobe missing or a code one LSB off, the worst conversion time of two in either order, the mean energy, and the failures on a missing or garbled netlist, a missing RDY and an unknown corner.
