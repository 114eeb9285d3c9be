# hadtile

hadtile is a Python library of SKY130 layout primitives and, built from them, a pitch-matched 8-bit SAR ADC for the receive channel of a catheter 3-D ultrasound ASIC. The converter is one tile under a 160 um element of a 2-D PZT matrix, so area comes first.

Magic's device generators draw every transistor and MiM capacitor in batch Tcl. klayout.db code places those devices, draws the wiring, taps, rings and labels, and writes each cell's GDS together with the SPICE netlist that it is checked against. Sign-off is the machine's `signoff` command, configured in `signoff/sar_adc8.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Cells

| Cell | Contents | Size (um) |
|---|---|---|
| unit_cap | One 2 x 2 um cap_mim_m3_1 inside a ring of eight VSS dummies | 14.78 x 9.48 |
| cap_array_bridge7 | One side of the bridge DAC, described below | 50.50 x 20.10 |
| via_stack | met1 to met4 stack, 1 x 1 um by default | 1.00 x 1.00 |
| ptap_ring | Closed p-tap ring (tap, li1, met1) around a 1 x 1 um box by default | 2.07 x 2.07 |
| reset_switch | One nfet that resets a bridge node to VCM, inside a p-tap ring | 10.31 x 2.73 |

Sizes are those printed by `make`.

### cap_array_bridge7

The array holds one side of the differential DAC. The MSB sub-array has 8, 4, 2 and 1 units, the LSB sub-array 4, 2 and 1, and a single unit bridges the two. Every bit of two or four units is split into an H half, whose bottom plate sits at VREF while tracking, and an L half at VSS. Units are 2 x 2 um MiM capacitors on a 5.0 x 3.54 um pitch, set by Magic's capm.11 spacing from each capm to unrelated met3.

The MSB units fill a 4 x 4 block, common-centroid about its centre, with one inner dummy. The LSB units fill a 4 x 2 block with one inner dummy, common-centroid about its own centre, and a column of dummies separates the two blocks. The bridge unit sits in that column with dummies and MSB units around it, because its bottom plate is on the MSB node and a coupling from an LSB-side bottom plate to that node counts eight times its size. A full ring of dummies tied to VSS surrounds the array. Its met3 forms one closed loop.

Top plates rise through via4 in the row gaps to one met5 line a column. The MSB node leaves on a met5 bus along the top edge, the bridge node on one along the bottom edge. Bottom plates leave on met2 under the units and reach met1 buses that end at the lower edge, MSB-side ones on the right, LSB-side ones on the left.

| Port | Layer | Function |
|---|---|---|
| TOP | met5, top edge | MSB node, to the comparator input |
| BRIDGE | met5, bottom edge | Bridge node |
| B64H, B64L, B32H, B32L, B16H, B16L, B8 | met1, lower edge, right | MSB-side bottom plates |
| B4H, B4L, B2H, B2L, B1 | met1, lower edge, left | LSB-side bottom plates |
| VSS | met3 | Dummy ring and inner dummies |

The extracted capacitance of each bit lies 8.0 to 8.9 % above its count of 9.25 fF units (`make fixtures`, read by `python3 -m hadtile.extraction tests/cases/cap_array_bridge7.extracted.spice`). No bottom plate couples more than 0.01 fF to the other side's top node. The excess over the units comes from Magic counting met4 and met5 above a capm as coupling to its bottom plate, and it is the same on every unit within 0.1 fF.

### reset_switch

The DAC has one reset switch on each side. It is a single sky130_fd_pr__nfet_01v8 (W 8 um, L 0.15 um, one finger) that ties the bridge node to VCM while RESET is asserted. Magic draws the device without its own guard ring, and it is placed with its width along x inside a p-tap ring, which is the body tie. The device's centre is the cell's origin, and the boxes below are in that frame.

| Port | Layer | Box (um) | Function |
|---|---|---|---|
| BRIDGE | met5, top edge | (2.00, -0.83) to (4.00, 1.17) | Drain, the bridge node. A met5 bus lands on it from above |
| RESET | met2, full width | (-5.155, -0.885) to (5.155, -0.565) | Gate, contacted at both ends |
| VCM | met2, full width | (-5.155, -0.425) to (5.155, -0.105) | Source |
| VSS | met3, top edge, left | (-5.155, 0.17) to (-4.155, 1.17) | Body tie, also on the ring's met1 |

VCM and RESET reach both side edges, so the switches of the two sides are joined by straight met2 lines. Two switches must not simply abut, because their taps would then be 0.25 um apart, under difftap.3 (0.27 um). Either overlap the rings by one band or leave room for the tap and implant spacing.

The extracted wiring (signoff pex) is 10.8 fF in all. Of this, the bridge node carries 3.8 fF to VSS, 2.3 fF to VCM and 0.3 fF to RESET.

## Setting up

You need the machine's EDA tools (Magic 8.3, KLayout 0.30, ngspice 45, netgen, xschem 3.4) with the sky130A kit under `$PDK_ROOT`, Python 3.11, and the `signoff` command. The project needs signoff and does not contain it. Install the Python packages with:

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

`make test` runs pytest and then `signoff run signoff/sar_adc8.toml`. The run ends in `SIGNOFF OPEN` while `signoff/pending` holds rows. Every item on that list is still run and printed.

| Command | Does |
|---|---|
| `make devices` | Draws each distinct device once with Magic into build/devices/ |
| `make` | Builds every cell into build/gds/ and build/netlist/ |
| `make test` | Runs pytest, then signoff |
| `make extract` | Writes each cell's extracted netlist into build/extracted/ |
| `make fixtures` | Renews the committed extraction in tests/cases/ |
| `make sizing` | Reruns the hand sizing of the capacitor DAC and rewrites doc/capacitor_sizing.md (about a minute) |

## Open items

`signoff/pending` lists every specification row not yet met and every cell, bench, view and fault not yet built, and CI prints it. Two rows start with `tool:`. Signoff's LVS refuses a schematic that holds no device, so via_stack and ptap_ring cannot pass it. Their own tests check their cuts, metals and closed loops instead. One row lists a test that fails and stays in, the bit capacitance against the hand figure of 5 %.

The plan's review findings and what covers each are in doc/design_review.rst, and the time of each CI step is in doc/ci_time.md. The hand sizing of the capacitor DAC, each figure with the simulation that checks it, is in the report Capacitor DAC sizing, which `make sizing` writes. Rerun it after every change to the array, and commit the report with the change. The tests marked ngspice in tests/test_sizing.py run in CI like every other test.
