# hadtile

hadtile is a Python library of SKY130 layout primitives and, built from them, a pitch-matched 8-bit SAR ADC for the receive channel of a catheter 3-D ultrasound ASIC. The converter is one tile under a 160 um element of a 2-D PZT matrix, so area comes first.

Magic's device generators draw every transistor and MiM capacitor in batch Tcl. klayout.db code places those devices, draws the wiring, taps, rings and labels, and writes each cell's GDS together with the SPICE netlist that it is checked against. Sign-off is the machine's `signoff` command, configured in `signoff/sar_adc8.toml`.

## Setting up

You need the machine's EDA tools (Magic 8.3, KLayout 0.30, ngspice 45, netgen, xschem 3.4, Icarus Verilog 13) with the sky130A kit under `$PDK_ROOT`, Python 3.11, and the `signoff` command. The project needs signoff and does not contain it. Install the Python packages with:

```
python3 -m pip install numpy scipy klayout matplotlib spicelib pytest
```

Every package named in the requirements is served, so none was replaced.

Build every layout and netlist from source with:

```
make
```

Run the tests and sign-off with:

```
make test
```

`make test` runs pytest, the ring check, the behavioural model's check in Icarus and then `signoff run signoff/sar_adc8.toml`.

## Reading the verdict

The verdict is the last line of the signoff run. Only a run whose last line is `SIGNOFF PASS` is signed off. The run ends in `SIGNOFF OPEN` while signoff/pending holds rows, and every item on that list is still run and printed. The list holds every specification row not yet met and every cell, bench, view and fault not yet built, and CI (.ci/run) prints it after `make test`.

Five rows start with `tool:`, because signoff's LVS refuses a schematic that holds no device, so via_stack, ptap_ring, nwell_ring, dnwell_ring and topplate_bus cannot pass it and their own tests check their cuts, metals, closed loops and nets instead. Seven rows (hadtile:miss) list own tests that fail and stay in: the bit capacitance against the hand figure of 5 %, every bit at the array's centre, bit 16 at the MSB block's centre, every unit of the dac within 0.05 fF of its block's mean, the pair model's range against the unit study, two ngspice runs of one trnoise deck giving the same samples, and the comparator's energy a decision within 0.36 pJ with the SAR logic's load on its buffers.

Each planted fault is a `[[fault]]` entry of the sign-off configuration, which signoff plants in a copy and requires to fail its check. The fault mim_spacing_cut (tests/faults/mim_spacing_cut.patch) cuts the row pitch of every MiM grid so that the capm spacing falls to 1.0 um, and drc must fail on the dac. The weights bench's three faults are described in [Benches](doc/benches.md), and the ring check's six in [Ring check](doc/ring_check.md).

## Source tree

The table follows the flow, from the kit's layers to the reports.

| Folder or module | Contents |
|---|---|
| hadtile/tech.py | SKY130 layers, rules and the grid |
| hadtile/kit.py | Process kit files, model parameters and model cards |
| hadtile/devices.py | Magic devices, each distinct transistor and MiM capacitor drawn once into build/devices/ |
| hadtile/layout.py | Cells, netlists and drawing helpers on klayout.db |
| hadtile/primitives/ | MiM units and grids, matched pairs, tap rings, the deep n-well ring and its divided form, via stacks, the reset switch and the top-plate bus |
| hadtile/blocks/ | The dac, comparator, cmos_switch and bootstrap_switch |
| hadtile/logic/ | The SAR logic cells: the row template (row.py), the seven cells (cells.py), the abutment test cell (abutment.py) and the writer of the sar_logic schematic (sar_schematic.py) |
| hadtile/build.py | Writes every cell's GDS, netlist and ring list into build/ |
| hadtile/schematics.py | Schematic netlists written by xschem in batch |
| hadtile/extraction.py | Capacitances between nets of an extracted netlist, and the bit table of an array |
| hadtile/check_rings.py | The ring check |
| hadtile/behavioural.py | Weights file, runs and checks of the behavioural model |
| hadtile/spice.py | ngspice decks and corner headers |
| hadtile/markdown.py | Tables of the generated reports |
| hadtile/benches/ | The command benches that signoff runs (weights.py, comparator.py, kickback.py, device_voltage.py and logic.py), the SAR logic bench sar_logic.py, which runs on the schematic until sar_logic is drawn, their plumbing (command.py, clock.py, waveforms.py and voltage_check.py) and the SAR loop sar.py |
| hadtile/sizing/ | Hand-sizing reports, each from its entry module (capacitor.py, comparator.py, bootstrap.py, cmos_switch.py, bus.py, logic_report.py and settling.py) with its parts beside it, the hand figures of the logic cells (logic.py), and shared parts such as junction.py |
| hadtile/studies/ | The sampling switch study switches.py, and bootstrap_bodies.py on the bodies of the bootstrapped switch |
| verilog/ | The behavioural model sar_adc8.v and its testbench |
| xschem/ | Schematics and symbols of the comparator, both sampling switches, the seven SAR logic cells and sar_logic |
| magic/ | The batch Tcl that drives Magic's device generators |
| signoff/ | The sign-off configuration, its limits, the studies configuration and the open list (pending) |
| tests/ | pytest tests |
| tests/cases/ | Own test inputs, among them the committed extractions |
| tests/faults/ | Planted faults, as patches and as scripts that damage a built GDS |
| doc/ | The documents and generated reports listed below |
| .ci/run | The CI script |

## SAR logic cells

The SAR logic is built from seven cells of the project's own, on one row height of 4.24 um with VDD and VSS rails on met1 along the top and bottom edges. Any two abut in either order and either flip. Sizes are those printed by `make` at commit c74a524, and delay (into a fanout of four, 50 % to 50 %) and energy at tt come from `make logic-report` at commit a735d38. The report [SAR logic cells](doc/logic_cells.md) gives every corner.

| Cell | Ports | Size (um) | Rise / fall at tt (ps) | Energy at tt (fJ) |
|---|---|---|---|---|
| inverter_x1 | A Y VDD VSS | 1.09 x 4.24 | 76 / 61 | 16.9 |
| inverter_x2 | A Y VDD VSS | 1.53 x 4.24 | 69 / 53 | 29.9 |
| nand2 | A B Y VDD VSS | 1.53 x 4.24 | 104 / 66 | 24.2 |
| nor2 | A B Y VDD VSS | 2.41 x 4.24 | 134 / 105 | 30.0 |
| flip_flop | D CLK R Q VDD VSS | 8.14 x 4.24 | 196 / 257 from CLK | 51.0 |
| delay_cell | A Y VDD VSS | 4.23 x 4.24 | 493 / 487 | 83.3 |
| plate_driver | A Y VREF VSS | 4.07 x 4.24 | 47 / 53 | 13.4 |

## Floorplan

The tile is 160 um wide and at most 75 um tall (0.012 mm2), drawn in three bands: the two bootstrapped switches on top, the dac with the comparator in its centre gap in the middle, and the SAR logic with its 24 plate drivers at the bottom. The converter top (sar_adc8) is not drawn yet. The table holds each block as `make` prints it in the clean clone of commit ecaecbf against its budget in the plan.

| Block | Drawn (um) | Area (um2) | Budget | Stands |
|---|---|---|---|---|
| bootstrap_switch, each | 52.48 x 21.82 | 1,145 | 60 x 22 um, 1,300 um2 | within |
| dac | 105.00 x 27.23 | 2,859 | 125 x 28 um with the widened gap | within, its centre gap is still 4 um and must grow to hold the comparator and both shielded buses |
| comparator, with its output buffers | 11.34 x 51.51 | 584 | as drawn, with buffers | 24 um taller than the dac, so it reaches through the 22 um bottom band and the logic must stand beside it |
| sar_logic | not drawn | | 3,000 um2, 22 um tall | schematic only |

## Make targets

| Command | Does |
|---|---|
| `make` (`make all`) | Builds every cell into build/gds/ and build/netlist/ (target cells) |
| `make devices` | Draws each distinct device once with Magic into build/devices/ |
| `make cells` | Builds every cell after `make devices` |
| `make schematics` | Writes the schematic netlists with xschem into build/netlist/ |
| `make test` | Runs pytest, the ring check, the behavioural model's check, then signoff |
| `make pytest` | Runs pytest on tests/ |
| `make verilog-test` | Converts the codes of tests/cases/logic_codes.txt with the behavioural model in Icarus and compares them with the numpy SAR loop |
| `make verilog-weights` | Renews the model's weights file tests/cases/weights_tt.hex from build/weights/tt.json |
| `make check-rings` | Checks the rings, shields and floating metal of every built cell |
| `make signoff` | Runs `signoff run signoff/sar_adc8.toml` |
| `make extract` | Writes each cell's extracted netlist into build/extracted/ |
| `make fixtures` | Renews the committed extractions in tests/cases/ (cap_array_bridge7, dac, cap_array_binary6, and the studies dac_units, unit_alone and unit_beside through signoff/studies.toml), and runs bus-fixtures, switch-fixture and settling-fixtures |
| `make bus-fixtures` | Renews the extractions of topplate_bus at 20 and 40 um |
| `make switch-fixture` | Renews the extraction of cmos_switch |
| `make switch-study-fixtures` | Writes the extractions of both sampling switches into tests/cases/switches/ (STUDY_SWITCHES names one) |
| `make sizing` | Reruns the hand sizing of the capacitor DAC and rewrites its report (about a minute) |
| `make comparator-sizing` | Reruns the hand sizing of the comparator and rewrites its report |
| `make bootstrap-sizing` | Reruns the bootstrapped switch on its schematic and rewrites its report |
| `make bootstrap-bodies` | Reruns the body study of the bootstrapped switch and rewrites its report |
| `make switch-sizing` | Reruns the on-resistance, settling, THD estimate and feedthrough of cmos_switch (about two minutes) |
| `make switch-study` | Reruns the sampling switch study at five corners and rewrites its report and tests/cases/switches/figures.json |
| `make bus-figures` | Prints the top-plate bus capacitance per um and in total against the hand figure |
| `make weights` | Runs the weights bench at every corner and sample and writes build/weights/*.json |
| `make sar-logic-bench` | Runs the SAR logic bench on the sar_logic schematic at five corners (about 6 minutes) |
| `make logic-report` | Extracts the seven logic cells, runs the logic bench on them at five corners and rewrites doc/logic_cells.md (about 2 minutes) |
| `make settling-fixtures` | Renews the committed extractions of plate_driver and delay_cell (part of `make fixtures`) |
| `make settling-sizing` | Reruns the hand sizing of the DAC settling and the delay chain and rewrites doc/settling_sizing.md (about 10 s) |
| `make clean` | Removes build/ |

## Documents

The cells, benches and ring check are described in their own documents:

- [Cells](doc/cells.md) gives every cell with its ports, devices, sizes and extracted figures.
- [Benches](doc/benches.md) gives the weights, comparator, kickback, device voltage, logic and SAR logic benches with their results.
- [Ring check](doc/ring_check.md) gives the check of rings, shields and floating metal, its declarations and its faults.
- [Behavioural model](doc/behavioural_model.md) gives the Verilog model of the converter, its weights file and its check against the numpy SAR loop.

The plan's review findings and what covers each are in [Design review](doc/design_review.rst), and the time of each CI step is in [CI time](doc/ci_time.md).

The generated reports set each hand figure beside the simulation that checks it. Rerun a report after every change to its design, and commit it with the change.

| Report | Written by |
|---|---|
| [Capacitor DAC sizing](doc/capacitor_sizing.md) | `make sizing` |
| [Comparator sizing](doc/comparator_sizing.md) | `make comparator-sizing` |
| [Bootstrapped switch sizing](doc/bootstrap_sizing.md) | `make bootstrap-sizing` |
| [Body terminals of the bootstrapped switch](doc/bootstrap_bodies.md) | `make bootstrap-bodies` |
| [Sampling switches](doc/switches.md) | `make switch-study` |
| [SAR logic cells](doc/logic_cells.md) | `make logic-report` |
| [DAC settling sizing](doc/settling_sizing.md) | `make settling-sizing` |

The tests marked ngspice in tests/test_sizing.py run in CI like every other test.
