# hadtile

hadtile is a Python library of SKY130 layout primitives and, built from them, a pitch-matched 8-bit SAR ADC for the receive channel of a catheter 3-D ultrasound ASIC. The converter is one tile under a 160 um element of a 2-D PZT matrix, so area comes first.

Magic's device generators draw every transistor and MiM capacitor in batch Tcl. klayout.db code places those devices, draws the wiring, taps, rings and labels, and writes each cell's GDS together with the SPICE netlist that it is checked against. Sign-off is the machine's `signoff` command, configured in `signoff/sar_adc8.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Cells

| Cell | Contents | Size (um) |
|---|---|---|
| dac | Both sides of the bridge DAC with their bridge-node reset switches, described below | 105.00 x 27.23 |
| cap_array_bridge7 | One side of the bridge DAC as the dac draws it, without its switch | 50.50 x 22.90 |
| reset_switch | One nfet that resets a bridge node to VCM, inside a p-tap ring | 10.31 x 2.73 |
| unit_cap | One 2 x 2 um cap_mim_m3_1 inside a ring of eight VSS dummies | 14.78 x 9.48 |
| via_stack | met1 to met4 stack, 1 x 1 um by default | 1.00 x 1.00 |
| ptap_ring | Closed p-tap ring (tap, li1, met1) around a 1 x 1 um box by default | 2.07 x 2.07 |

Sizes are those printed by `make` on 2026-12-20.

### dac

The dac holds both sides of the differential capacitor DAC. The P side is drawn once and placed on the left, and the N side is its mirror image about the vertical axis, with a 4 um gap between them for the comparator. Each side is the bridge array described under cap_array_bridge7, with one reset switch hanging from its bridge node below the array. The switch ties the bridge node to VCM while RESET is high. Its nfet is 8 um wide, so that a bridge node left 1.08 V from VCM comes back within 0.1 mV in the 5 ns track phase at ss and -20 C. The bottom-plate drivers are not part of the cell, so every bottom plate is a port.

| Port | Layer | Function |
|---|---|---|
| TOPP, TOPN | met5, top edge | MSB nodes, to the comparator inputs |
| BRIDGEP, BRIDGEN | met5, bottom edge of each array | Bridge nodes, reset to VCM |
| B64HP ... B1P | met1, lower edge of the P array | P-side bottom plates, MSB side toward the centre |
| B64HN ... B1N | met1, lower edge of the N array | N-side bottom plates, mirrored |
| VCM | met2, along the bottom | Reset level, 0.9 V |
| RESET | met2, along the bottom | Reset switch gates, high while tracking |
| VSS | met3 | Dummy rings, inner dummies and the switches' p-tap rings |

The figures below come from tests/cases/dac.extracted.spice (`make fixtures`), as the report Capacitor DAC sizing gives them (`make sizing`, run on 2026-12-20).

| Figure | P side | N side |
|---|---|---|
| Mean MSB-side unit, MiM and wiring | 10.039 fF | 10.039 fF |
| Mean LSB-side unit | 10.006 fF | 10.006 fF |
| Bridge node parasitic Cpb, wiring and switch drain | 19.19 fF | 19.19 fF |
| Total MSB node to bridge node, drawn | 12.799 fF | 12.799 fF |
| Total needed, Cu_M (7 Cu_L + Cpb) / (8 Cu_L - Cu_M) | 12.795 fF | 12.795 fF |
| Bridge ratio error at nominal, cap high and cap low | +0.03, +0.03, +0.02 % | the same |
| MSB node, tracking | 175.8 fF | 175.8 fF |

### cap_array_bridge7

The array holds one side of the differential DAC. The MSB sub-array has 8, 4, 2 and 1 units, the LSB sub-array 4, 2 and 1, and a single unit bridges the two. Every bit of two or four units is split into an H half, whose bottom plate sits at VREF while tracking, and an L half at VSS. Units are 2 x 2 um MiM capacitors on a 5.0 x 3.54 um pitch, set by Magic's capm.11 spacing from each capm to unrelated met3.

The MSB units fill a 4 x 4 block laid out as a Latin square. Each half of bits 64 and 32 has one unit in every row and every column, so a systematic error of one row or one column moves all of them alike. The halves of bit 32 are point-symmetric pairs. The LSB units fill a 4 x 2 block in which bit 4 has one unit in every row. A column of dummies separates the two blocks and holds the bridge unit, in the bottom row next to the bridge node's bus. Only dummies stand around the bridge unit, because its bottom plate is on the MSB node and would add 0.19 fF to an MSB-side neighbour, and a coupling from an LSB-side bottom plate to that node counts eight times its size. A full ring of dummies tied to VSS surrounds the array. Its met3 forms one closed loop.

Top plates rise through via4 in the row gaps to one met5 line a column, and every row gap of a column holds a via4 landing, the outer ones included, so that every unit has the same metal above and below it. The MSB node leaves on a met5 bus along the top edge, the bridge node on one along the bottom edge. Bottom plates leave on met2 under the units and reach met1 buses that end at the lower edge, MSB-side ones on the right, LSB-side ones on the left.

The bridge is one plain unit. The Cpb/7 that the bridge needs on top of a unit is drawn as metal below the bridge node's bus: a met4 plate of the bridge node between a met5 strip and a met3 plate of the MSB node, 6.9 um long (`BRIDGE_TRIM_NM`). Because it is wiring like Cpb itself, the bridge stays right at the kit's cap high and cap low. The trim length is set for the dac, whose bridge node also carries the reset switch, so this cell alone has a bridge 1.4 fF larger than its own bridge node needs (9.5 fF of Cpb, read from tests/cases/cap_array_bridge7.extracted.spice). When you change the array or the switch, run `make fixtures` and `make sizing`, and set `BRIDGE_TRIM_NM` from the bridge table. One um of trim adds about 0.2 fF.

| Port | Layer | Function |
|---|---|---|
| TOP | met5, top edge | MSB node, to the comparator input |
| BRIDGE | met5, bottom edge | Bridge node |
| B64H, B64L, B32H, B32L, B16H, B16L, B8 | met1, lower edge, right | MSB-side bottom plates |
| B4H, B4L, B2H, B2L, B1 | met1, lower edge, left | LSB-side bottom plates |
| VSS | met3 | Dummy ring and inner dummies |

Every extracted unit lies 7 to 10 % above the model's 9.245 fF, because Magic counts met4 and met5 above a capm as coupling to its bottom plate. The units of one block spread by 0.22 fF (MSB) and 0.11 fF (LSB). Most of it comes from the coupling of a unit's bottom plate to the top-plate contact of its right neighbour (0.18 fF), which the units of the MSB block's right edge column lack, because a dummy stands there. That column holds one unit of every half of bits 64 and 32 and one half of bit 16. The per-unit table is in the report Capacitor DAC sizing. No bottom plate couples more than 0.01 fF to the other side's top node.

### reset_switch

The DAC has one reset switch on each side. It is a single sky130_fd_pr__nfet_01v8 (W 8 um, L 0.15 um, one finger) that ties the bridge node to VCM while RESET is asserted. Magic draws the device without its own guard ring, and it is placed with its width along x inside a p-tap ring, which is the body tie. The device's centre is the cell's origin, and the boxes below are in that frame.

| Port | Layer | Box (um) | Function |
|---|---|---|---|
| BRIDGE | met5, top edge | (2.00, -0.83) to (4.00, 1.17) | Drain, the bridge node. A met5 bus lands on it from above |
| RESET | met2, full width | (-5.155, -0.885) to (5.155, -0.565) | Gate, contacted at both ends |
| VCM | met2, full width | (-5.155, -0.425) to (5.155, -0.105) | Source |
| VSS | met3, top edge, left | (-5.155, 0.17) to (-4.155, 1.17) | Body tie, also on the ring's met1 |

VCM and RESET reach both side edges, so the switches of the two sides are joined by straight met2 lines. Two switches must not simply abut, because their taps would then be 0.25 um apart, under difftap.3 (0.27 um). Either overlap the rings by one band or leave room for the tap and implant spacing.

The drain is stacked to met4 under the BRIDGE pad only, because a stack along the whole finger added 6 fF to the bridge node. The drain's own capacitance is 5.6 fF at 0.9 V (junction and overlap, from the device model).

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
| `make fixtures` | Renews the committed extractions in tests/cases/ (cap_array_bridge7, dac, and the studies dac_units, unit_alone and unit_beside through signoff/studies.toml) |
| `make sizing` | Reruns the hand sizing of the capacitor DAC and rewrites doc/capacitor_sizing.md (about a minute) |

## Open items

`signoff/pending` lists every specification row not yet met and every cell, bench, view and fault not yet built, and CI prints it. Two rows start with `tool:`. Signoff's LVS refuses a schematic that holds no device, so via_stack and ptap_ring cannot pass it. Their own tests check their cuts, metals and closed loops instead. Four rows list tests that fail and stay in: the bit capacitance against the hand figure of 5 %, every bit at the array's centre, bit 16 at the MSB block's centre, and every unit of the dac within 0.05 fF of its block's mean.

The fault mim_spacing_cut (tests/faults/mim_spacing_cut.patch) cuts the row pitch of every MiM grid so that the capm spacing falls to 1.0 um. Signoff plants it in a copy, and drc must fail on the dac.

The plan's review findings and what covers each are in doc/design_review.rst, and the time of each CI step is in doc/ci_time.md. The hand sizing of the capacitor DAC, each figure with the simulation that checks it, is in the report Capacitor DAC sizing, which `make sizing` writes. Rerun it after every change to the array, and commit the report with the change. The tests marked ngspice in tests/test_sizing.py run in CI like every other test.
