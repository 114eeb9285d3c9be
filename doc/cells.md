# Cells

Every cell is built from source in two steps. Magic's device generators draw each distinct transistor and MiM capacitor once, in batch Tcl, into build/devices/. klayout.db code then places those devices and draws the wiring, taps, rings and labels, and `make` writes each cell's GDS into build/gds/ with the SPICE netlist that LVS compares it against in build/netlist/. The primitives (capacitor units and arrays, matched pairs, tap rings, via stacks and the shielded top-plate bus) are cells of their own. The blocks (dac, comparator, cmos_switch and bootstrap_switch) are built from the same generators.

signoff runs drc, lvs and pex on every cell of the library, and the [Ring check](ring_check.md) reads every built GDS. Five cells hold no device, so lvs cannot pass them, and their own tests check them instead.

| Cell | Contents | Size (um) |
|---|---|---|
| dac | Both sides of the bridge DAC with their bridge-node reset switches, described below | 105.00 x 27.23 |
| cap_array_bridge7 | One side of the bridge DAC as the dac draws it, without its switch | 50.50 x 22.90 |
| reset_switch | One nfet that resets a bridge node to VCM, inside a p-tap ring | 10.31 x 2.73 |
| unit_cap | One 2 x 2 um cap_mim_m3_1 inside a ring of eight VSS dummies | 14.78 x 9.48 |
| via_stack | met1 to met4 stack, 1 x 1 um by default | 1.00 x 1.00 |
| ptap_ring | Closed p-tap ring (tap, li1, met1) around a 1 x 1 um box by default | 2.07 x 2.07 |
| nwell_ring | Closed n-tap ring (tap, li1, met1) on an n-well plate, around a 1 x 1 um box by default | 2.18 x 2.18 |
| input_pair | M1 and M2 of the comparator, 4 x 2 um fingers each, common-centroid in a p-tap ring | 11.34 x 5.05 |
| latch_pair | M3 and M4, the cross-coupled nfets, 2 x 2 um fingers each, in a p-tap ring | 7.34 x 5.05 |
| latch_pair_p | M5 and M6, the cross-coupled pfets, 2 x 1 um fingers each, in an n-well ring | 7.45 x 4.25 |
| comparator | StrongARM comparator with buffered outputs and VALID, rows of fingers stacked in one column | 11.34 x 51.51 |
| cap_array_binary6 | Common-centroid binary array of 32, 16, 8, 4, 2 and 1 units on one top node, in a ring of dummies | 52.18 x 34.26 |
| topplate_bus | Shielded met4 bus from the array's met5 edge bus to a comparator input, 20 um long by default | 3.50 x 20.00 |
| cmos_switch | Transmission gate from IN to OUT with half-size charge-cancelling dummies, a PMOS and an NMOS finger row | 15.45 x 12.68 |
| bootstrap_switch | Bootstrapped NMOS sampling switch with a MOS boost capacitor, its high-side nfets in three isolated p-wells, two of them in one divided deep n-well | 52.48 x 21.82 |
| dnwell_ring | Isolated p-well's p-tap ring inside a deep n-well, with an n-well ring on the deep n-well's edge, around a 1 x 1 um box by default | 4.94 x 4.94 |
| inverter_x1, inverter_x2, nand2, nor2, flip_flop, delay_cell, plate_driver | The SAR logic cells on one row template, described under SAR logic cells | 1.09 to 8.14 wide, 4.24 high |
| logic_abutment | Every side edge of every logic cell against every other, plain and flipped | 159.73 x 37.50 |

Sizes are those printed by `make` on 2026-12-20, except bootstrap_switch's, printed by `make` at commit 051387c on 2026-12-21, the comparator's, printed by `make` on branch buffers on 2026-12-21, and the logic cells', printed by `make` at commit c74a524.

## dac

The dac holds both sides of the differential capacitor DAC. The P side is drawn once and placed on the left, and the N side is its mirror image about the vertical axis, with a 4 um gap between them for the comparator. Each side is the bridge array described under cap_array_bridge7, with one reset switch hanging from its bridge node below the array. The switch ties the bridge node to VCM while RESET is high. Its nfet is 8 um wide, so that a bridge node left 1.08 V below VCM comes back within 0.1 mV in the 5 ns track phase at ss and -20 C. A bridge node left 1.08 V above VCM is not back within 0.1 mV at the end of that track at ss and -20 C: there the nfet's source is on the VCM side, so it has only 0.9 V of gate drive. The bottom-plate drivers are not part of the cell, so every bottom plate is a port.

| Port | Layer | Function |
|---|---|---|
| TOPP, TOPN | met5, top edge | MSB nodes, to the comparator inputs |
| BRIDGEP, BRIDGEN | met5, bottom edge of each array | Bridge nodes, reset to VCM |
| B64HP ... B1P | met1, lower edge of the P array | P-side bottom plates, MSB side toward the centre |
| B64HN ... B1N | met1, lower edge of the N array | N-side bottom plates, mirrored |
| VCM | met2, along the bottom | Reset level, 0.9 V |
| RESET | met2, along the bottom | Reset switch gates, high while tracking |
| VSS | met3 | Dummy rings, inner dummies and the switches' p-tap rings |

The figures below come from tests/cases/dac.extracted.spice (`make fixtures`), as the report [Capacitor DAC sizing](capacitor_sizing.md) gives them (`make sizing`, run on 2026-12-20).

| Figure | P side | N side |
|---|---|---|
| Mean MSB-side unit, MiM and wiring | 10.084 fF | 10.084 fF |
| Mean LSB-side unit | 10.006 fF | 10.006 fF |
| Bridge node parasitic Cpb, wiring and switch drain | 19.21 fF | 19.21 fF |
| Total MSB node to bridge node, drawn | 12.864 fF | 12.864 fF |
| Total needed, Cu_M (7 Cu_L + Cpb) / (8 Cu_L - Cu_M) | 12.864 fF | 12.864 fF |
| Bridge ratio error at nominal, cap high and cap low | +0.00, +0.02, -0.04 % | the same |
| MSB node, tracking | 176.9 fF | 176.9 fF |

## cap_array_bridge7

The array holds one side of the differential DAC. The MSB sub-array has 8, 4, 2 and 1 units, the LSB sub-array 4, 2 and 1, and a single unit bridges the two. Every bit of two or four units is split into an H half, whose bottom plate sits at VREF while tracking, and an L half at VSS. Units are 2 x 2 um MiM capacitors on a 5.0 x 3.54 um pitch, set by Magic's capm.11 spacing from each capm to unrelated met3.

The MSB units fill a 4 x 4 block laid out as a Latin square. Each half of bits 64 and 32 has one unit in every row and every column, so a systematic error of one row or one column moves all of them alike. The halves of bit 32 are point-symmetric pairs. The LSB units fill a 4 x 2 block in which bit 4 has one unit in every row. A column of dummies separates the two blocks and holds the bridge unit, in the bottom row next to the bridge node's bus. Only dummies stand around the bridge unit, because its bottom plate is on the MSB node and would add 0.19 fF to an MSB-side neighbour, and a coupling from an LSB-side bottom plate to that node counts eight times its size. A full ring of dummies tied to VSS surrounds the array. Its met3 forms one closed loop.

Top plates rise through via4 in the row gaps to one met5 line a column, and every row gap of a column holds a via4 landing, the outer ones included, so that every unit has the same metal above and below it. The MSB node leaves on a met5 bus along the top edge, the bridge node on one along the bottom edge. Bottom plates leave on met2 under the units and reach met1 buses that end at the lower edge, MSB-side ones on the right, LSB-side ones on the left.

The bridge is one plain unit. The Cpb/7 that the bridge needs on top of a unit is drawn as metal below the bridge node's bus: a met4 plate of the bridge node between a met5 strip and a met3 plate of the MSB node, 7.2 um long (`BRIDGE_TRIM_NM`). Because it is wiring like Cpb itself, the bridge stays right at the kit's cap high and cap low. The trim length is set for the dac, whose bridge node also carries the reset switch, so this cell alone has a bridge 1.4 fF larger than its own bridge node needs (9.5 fF of Cpb, read from tests/cases/cap_array_bridge7.extracted.spice). When you change the array or the switch, run `make fixtures` and `make sizing`, and set `BRIDGE_TRIM_NM` from the bridge table. One um of trim adds about 0.2 fF.

| Port | Layer | Function |
|---|---|---|
| TOP | met5, top edge | MSB node, to the comparator input |
| BRIDGE | met5, bottom edge | Bridge node |
| B64H, B64L, B32H, B32L, B16H, B16L, B8 | met1, lower edge, right | MSB-side bottom plates |
| B4H, B4L, B2H, B2L, B1 | met1, lower edge, left | LSB-side bottom plates |
| VSS | met3 | Dummy ring and inner dummies |

Every extracted unit lies 7 to 10 % above the model's 9.245 fF, because Magic counts met4 and met5 above a capm as coupling to its bottom plate. A unit's bottom-plate end pad also couples 0.18 fF to the top plate of its right neighbour, which goes to VSS where that neighbour is a dummy. So each unit of the MSB block's right edge column has a met5 stub of the MSB node over its end pad (`fill_edge` in hadtile/primitives/cap_grid.py), and those units lie within 0.014 fF of the block's mean. The units of one block now spread by 0.085 fF (MSB) and 0.11 fF (LSB). The LSB units beside the bridge column have no stub, and the lowest lies 0.057 fF under its block's mean, under 0.01 LSB. The per-unit table is in the report Capacitor DAC sizing. No bottom plate couples more than 0.01 fF to the other side's top node.

## reset_switch

The DAC has one reset switch on each side. It is a single sky130_fd_pr__nfet_01v8 (W 8 um, L 0.15 um, one finger) that ties the bridge node to VCM while RESET is asserted. Magic draws the device without its own guard ring, and it is placed with its width along x inside a p-tap ring, which is the body tie. The device's centre is the cell's origin, and the boxes below are in that frame.

| Port | Layer | Box (um) | Function |
|---|---|---|---|
| BRIDGE | met5, top edge | (2.00, -0.83) to (4.00, 1.17) | Drain, the bridge node. A met5 bus lands on it from above |
| RESET | met2, full width | (-5.155, -0.885) to (5.155, -0.565) | Gate, contacted at both ends |
| VCM | met2, full width | (-5.155, -0.425) to (5.155, -0.105) | Source |
| VSS | met3, top edge, left | (-5.155, 0.17) to (-4.155, 1.17) | Body tie, also on the ring's met1 |

VCM and RESET reach both side edges, so the switches of the two sides are joined by straight met2 lines. Two switches must not simply abut, because their taps would then be 0.25 um apart, under difftap.3 (0.27 um). Either overlap the rings by one band or leave room for the tap and implant spacing.

The drain is stacked to met4 under the BRIDGE pad only, because a stack along the whole finger added 6 fF to the bridge node. The drain's own capacitance is 5.6 fF at 0.9 V (junction and overlap, from the device model).

## nwell_ring

The n-well ring is the body tie of every PMOS group. Its n-tap, nsdm, li1 and met1 each form one closed loop, labelled VDD on met1 and li1, with the same contacts as ptap_ring. The n-well is one plate under the ring and the inner box, overlapping the tap by 0.18 um (difftap.10). A loop of n-well around a small box would leave a hole narrower than the n-well spacing (nwell.2a, 1.27 um), and the PMOS devices need the well under them anyway. The smallest inner box is 0.63 um, set by the nsdm hole.

| Port | Layer | Function |
|---|---|---|
| VDD | met1 and li1, the ring | Well and tap |

## dnwell_ring

The deep n-well ring isolates a p-well from the substrate, so that the nfets in it can have their body on a net other than VSS. The bootstrapped switch's high-side nfets need it, and so does the SAR logic. From the inner box outwards, it draws a p-tap ring on the body net, a gap of 0.13 um to the n-well (difftap.11), and an n-well band 1.43 um wide that carries an n-tap ring on the well net. The deep n-well ends under the band, 1.03 um inside its inner edge (nwell.6) and 0.4 um inside its outer edge (nwell.5a), and the n-tap lies wholly over it. Both tap rings have the contacts of ptap_ring.

The ring adds 1.97 um to each side of the inner box, so the library cell (a 1 x 1 um box) is 4.94 x 4.94 um as `make` prints it. The smallest inner box is 0.63 um, set by the psdm hole. `draw_dnwell_ring(draw, inner, body, well)` in hadtile/primitives/dnwell.py wraps devices that a block has already placed, and `dnwell_ring(inner_width_um, inner_height_um, name, body, well)` draws the cell.

| Port | Layer | Function |
|---|---|---|
| body (VSS by default) | met1 and li1, the inner ring | Isolated p-well |
| well (VDD by default) | met1 and li1, the outer ring | N-well and deep n-well |

Devices inside keep the same spacing from the p-tap as in ptap_ring. In a flat Magic extraction an nfet's body is the body net wherever the nfet stands in the inner box. tests/test_dnwell_ring.py extracts one nfet with its diffusion 0.27, 1.15 and 8 um from the p-tap, and each time the body is BODY and no other device appears. Without flattening, the body came out as the nfet cell's own VSUBS, so extract flattened. LU.2.1 keeps every n-diffusion within 15 um of a p-tap, so an inner box wider than about 30 um needs taps inside. Keep the deep n-well 6.3 um from any other (dnwell.3), and n-well on another net 4.5 um from it (nwell.7).

Two isolated p-wells whose deep n-wells share a net can stand in one deep n-well. `draw_divided_ring(draw, left, right, bodies, well)` draws a p-tap ring around each of two inner boxes, one deep n-well with its n-well band around both, and an n-well divider between them. The divider joins the band at both ends and carries an n-tap strip, so each half's n-tap ring and n-well band close through it and the ring check declares three loops for each half. The halves must span the same rows and stand 1.925 um apart (`divider_nm()`), which is two p-tap rings, difftap.11 on each side and a divider 0.845 um wide. Against two rings 6.3 um apart (dnwell.3) this saves 7.5 um.

The divider is one grid step wider than nwell.1 allows. Magic's GDS reader grows p-well 0.13 um around each p-tap and then closes gaps of up to 0.84 um, so a divider of exactly 0.84 um turns into p-well and joins the two bodies. tests/test_dnwell_ring.py extracts an nfet in each half with Magic and finds each body on its own half's net, and with a 0.84 um divider both come out on one net.

## Matched pairs and finger rows

Every transistor of the comparator is a row of single-finger Magic devices of one size, W along y, placed side by side with their diffusions 0.27 um apart on a 1.0 um pitch. A dummy finger stands at each end, with its gate, drain and source joined in met1 and tied to the ring. Each row sits inside the tap ring of its model, a p-tap ring for nfets and an n-well ring for pfets, and every net runs on a met3 track across the whole cell. The supply has a met3 rail over the ring's top and bottom bands in addition. Drains and sources land on their tracks through met2 risers from the strip ends, and gates are joined by a met1 bus above or below the row that rises to its track at a dummy.

A matched pair orders its fingers A B B A, repeated (A B B A A B B A for four fingers each), so A and B share one centroid. B is drawn as the mirror image of A about the row's horizontal axis: A's drain track and gate bus lie above the row and B's below it, and a shared source runs over the middle of the fingers. In the extracted input_pair DP and DN both carry 5.95 fF of wiring, and each drain couples 1.58 to 1.59 fF to its own gate and under 0.08 fF to the other gate (`signoff extract`, 2026-12-20).

The generator takes the model, finger width and length, the fingers of each device and the drain, gate and source nets of A and B (`matched_pair` in hadtile/primitives/pairs.py). The finger count must be even. A finger must be at least 0.78 um wide, so that the drain and source landings of one finger stay m2.2 apart, and at least 1.3 um when a shared source runs over the middle. Both limits were run through drc and lvs at their smallest width.

The netlist gives each device once, with m set to its fingers (`XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4`). Signoff's LVS merges the parallel fingers, drops the shorted dummies and multiplies by m, so a wrong m fails (m=3 was reported as W 6 against 8 um). It also accepts four separate devices, or one device of the total width.

A device may have drain and source exchanged on some of its fingers, and the netlist still gives it once. Flip such a finger, so that each net keeps leaving on its own side of the row. A finger whose drain and source are both on the middle track, such as a charge-cancelling dummy, lands once across both strips, because two landings side by side would stand closer than m1.2.

| Cell | Port | Layer | Function |
|---|---|---|---|
| input_pair | INP, INN | met3, outermost track above and below the row | Gates of M1 and M2 |
| | DP, DN | met3, innermost track above and below the row | Drains of M1 and M2 |
| | TAIL | met3, over the middle of the fingers | Both sources |
| | VSS | met3 rails on the ring's top and bottom bands, and the ring | Body and dummies |
| latch_pair | OUTN, OUTP | met3, innermost track above and below the row | Drains of M3 and M4, and the gates of M4 and M3 |
| | DN, DP | met3, outer track above and below the row | Sources of M4 and M3 |
| | VSS | met3 rails and the ring | Body and dummies |
| latch_pair_p | OUTN, OUTP | met3, innermost track above and below the row | Drains of M5 and M6, and the gates of M6 and M5 |
| | VDD | met3, outer track on each side, rails and the ring | Sources, body and dummies |

## comparator

The comparator is an NMOS-input StrongARM latch whose latch nodes, LATCHP and LATCHN, are precharged high while CLK is low. LATCHP stays high and LATCHN falls when INP is above INN, and a NAND of the two raises DONE. The SAR logic never loads the latch itself. Each output is an inverter on the opposite latch node, and VALID is DONE through two inverters, so the logic sees the following at the ports:

| Port | While CLK is low | After a decision with INP above INN | After a decision with INP below INN |
|---|---|---|---|
| OUTP | low | high | low |
| OUTN | low | low | high |
| VALID | low | high | high |

After a decision OUTP and OUTN mean what they meant before the buffers, and only the reset level has changed from high to low. VALID still rises once the decision is made, and it rises after the outputs, because it passes one gate and one inverter more (at ss_cold the extracted OUTP crosses VDD/2 475 ps before VALID, measured in a copy of the comparator bench's timing deck on the extraction of branch buffers). The flip-flops can therefore take the outputs on the rising edge of VALID. VALID falls once CLK has been low long enough to precharge the latch, and the outputs fall before it.

The buffer's first stage is the nfet of inverter_x2 (0.84 um) with a pfet of the same width, and its second stage, which drives the 70 fF of the SAR clock, is twice inverter_x2 (2 x 0.84 um nfet, 4 x 0.84 um pfet). The output inverters (1 x 1 um nfet, 2 x 1 um pfet) share the NAND's rows and take their finger width. inverter_x1 (0.42 um nfet) cannot be drawn, because a finger row holds nothing narrower than 0.78 um.

The nine rows are stacked in one column, centred on the cell's vertical axis and 0.38 um apart: input_pair at the top edge, the tail (MT, drawn upside down), latch_pair, the NAND pull-downs with the output buffers' nfets (M13, M14, M15, M16), the NAND pull-ups with the output buffers' pfets (M11, M12, M17, M18), latch_pair_p, the precharge pfets (M9, M7, M10, M8), and at the bottom edge the VALID buffer's pfets (M20, M22) and nfets (M19, M21). The four PMOS rows share one n-well. The VALID buffer stands below the latch rather than between the NAND rows, because there its rows lengthened the latch nodes' columns (LATCHP 34.9 against 32.3 fF) and the largest offset shift of 30 samples grew from 0.052 to 0.078 LSB (signoff spec runs on branch buffers). Device sizes follow the comparator's device table and are a parameter (`SIZES` in hadtile/blocks/comparator.py). The devices of one row must share one width.

Nets join the rows on met4 columns that drop a via3 onto each row's track of their net. The columns of DP and DN, of LATCHP and LATCHN, and of OUTP and OUTN are mirror images about the axis and equally long, with CLK and TAIL on the axis and VSS columns on both sides of DP and DN. VDD columns stand outermost, because the VALID buffer's nfet row below the PMOS rows brings VSS down the whole height. In the extracted comparator DP and DN carry 22.8 fF of wiring each, LATCHP and LATCHN 32.3 and 30.8 fF, DONE 19.5 fF, and OUTP, OUTN and VALID 9.0, 8.4 and 8.4 fF (`signoff extract` on branch buffers, 2026-12-21). The latch nodes differ because the NAND's two inputs are not alike.

| Port | Layer | Position | Function |
|---|---|---|---|
| INP, INN | met4 | pads 0.76 um wide at the top edge, centred 2.91 um left and right of the axis | Inputs, where the DAC's top-plate buses land |
| CLK | met4 | column on the axis | Clock, high to compare |
| OUTP, OUTN | met4 | columns 3.40 um left and right of the axis | Outputs, low while CLK is low, OUTP high after a decision with INP above INN |
| VALID | met4 | column 4.08 um left of the axis, in the bottom two rows | High once a decision is made, after the outputs |
| VSS | met3 | rails of the NMOS rows, labelled on the top one | Ground |
| VDD | met3 | rails of the PMOS rows | Supply |

The LVS schematic is xschem/comparator.sch. `make` writes its netlist, build/netlist/comparator.spice, with xschem in batch (hadtile/schematics.py), and the port order comes from xschem/comparator.sym. The netlist that the layout code draws from is kept beside it as comparator.layout.spice, and tests/test_comparator.py requires the two to hold the same devices. The cell is 11.34 x 51.51 um (37.23 um tall without the buffers), so it does not fit the dac's 4 um centre gap as drawn.

Every device has L = 0.15 um and is drawn as single-finger devices in parallel. The schematic gives each device as one instance with mult set to its finger count, so the netlist carries m = fingers, and the kit's mismatch model scales with mult as it does for separate fingers. Matched pairs are placed common-centroid with a dummy finger at each end, and the schematic holds no dummy.

| Device | Type | Fingers x W (um) | D | G | S | B | Role |
|---|---|---|---|---|---|---|---|
| MT | nfet | 2 x 2 | TAIL | CLK | VSS | VSS | tail |
| M1, M2 | nfet | 4 x 2 | DP, DN | INP, INN | TAIL | VSS | input pair |
| M3, M4 | nfet | 2 x 2 | LATCHN, LATCHP | LATCHP, LATCHN | DP, DN | VSS | NMOS latch |
| M5, M6 | pfet | 2 x 1 | LATCHN, LATCHP | LATCHP, LATCHN | VDD | VDD | PMOS latch |
| M7, M8 | pfet | 1 x 1 | LATCHN, LATCHP | CLK | VDD | VDD | latch precharge |
| M9, M10 | pfet | 1 x 1 | DP, DN | CLK | VDD | VDD | input-pair drain precharge |
| M11, M12 | pfet | 1 x 1 | DONE | LATCHP, LATCHN | VDD | VDD | NAND pull-up |
| M13 | nfet | 1 x 1 | DONE | LATCHP | MID | VSS | NAND pull-down |
| M14 | nfet | 1 x 1 | MID | LATCHN | VSS | VSS | NAND pull-down |
| M15, M16 | nfet | 1 x 1 | OUTP, OUTN | LATCHN, LATCHP | VSS | VSS | output buffers |
| M17, M18 | pfet | 2 x 1 | OUTP, OUTN | LATCHN, LATCHP | VDD | VDD | output buffers |
| M19 | nfet | 1 x 0.84 | DONEB | DONE | VSS | VSS | VALID buffer, first stage |
| M20 | pfet | 1 x 0.84 | DONEB | DONE | VDD | VDD | VALID buffer, first stage |
| M21 | nfet | 2 x 0.84 | VALID | DONEB | VSS | VSS | VALID buffer, second stage |
| M22 | pfet | 4 x 0.84 | VALID | DONEB | VDD | VDD | VALID buffer, second stage |

The hand sizing is code in hadtile/sizing/comparator.py, and `make comparator-sizing` (or `python3 -m hadtile.sizing.comparator`) reruns it and rewrites the report [Comparator sizing](comparator_sizing.md), which sets each hand figure beside its ngspice run. Rerun it after every change to the schematic, and commit the report with the change. The figures below are from that report as committed, on the schematic. The NMOS latch is 2 x 2 um rather than 2 x 1 um because its threshold difference makes nearly all of the offset shift, and the narrow fingers gave 0.45 mV of shift sigma.

| Figure | Value | Run |
|---|---|---|
| Input-referred noise, .noise of the static case at 0.9 V | 0.553 mV (0.043 LSB), hand 0.463 mV | comparator_static, tt |
| Offset sigma at 0.9 V | 7.79 mV, hand 8.01 mV | comparator_mm, 30 samples of tt_mm |
| Offset shift from 0.9 V to 0.957 V, sigma | 0.287 mV, Pelgrom estimate 0.239 mV | comparator_mm and comparator_probe |
| Largest offset shift of 30 samples | 0.635 mV (0.049 LSB), limit 0.1 LSB | comparator_mm |
| Decision at 0.5 LSB, ss_cold and ss_hot, 15 fF on each output and 70 fF on VALID | 0.657 ns and 0.571 ns | comparator_ss_cold, comparator_ss_hot |
| Conversion at ss_cold, tail at full and at half width | 36.36 ns and 37.31 ns, limit 45 ns | plan's timing with the decisions above |
| Energy a decision at tt, loads included | 508 fJ (81.3 uW at 20 MS/s), hand 435 fJ | comparator_tt |
| Power less the charge of the SAR logic's loads | 37.3 uW, budget 60 uW | comparator_tt |
| Kickback left at the next strobe | -1.08 uV | comparator_tt |

One LSB is 12.83 mV, the weights bench's figure at tt. The half-width tail adds less than 1 ns to a conversion at ss, so the conversion time cannot catch the tail_half_width fault, and the design is not slowed down to catch it ([Design review](design_review.rst), row 3). The NAND loads LATCHP through the upper device of its stack and LATCHN through the lower one, which gives the comparator a threshold of -0.14 mV without mismatch and 0.06 mV of the shift.


## cap_array_binary6

The array holds a 6-bit binary capacitor DAC on one top node, TOP. Its 63 units (32, 16, 8, 4, 2 and 1 for bits B32 to B1) and one inner dummy fill an 8 x 8 grid of the 2 x 2 um units of cap_array_bridge7, on the same 5.0 x 3.54 um pitch, inside a full ring of dummies tied to VSS. The grid code (hadtile/primitives/cap_grid.py) draws it exactly as it draws the bridge array, with one met5 line a column, a via4 landing in every row gap and the met5 stubs over the end pads of the right edge column. The plan is `BINARY_PLAN` in hadtile/primitives/capacitors.py. Rows are numbered from the bottom, and `--` is the inner dummy.

```
row 8   B16 B32 B32 B32  B8  B4 B16 B32
row 7    B8 B32 B32 B16 B16 B32  B2 B32
row 6    B4 B32 B16 B32 B32 B16  B8 B32
row 5   B32 B16 B32  -- B32  B8 B32 B16
row 4   B16 B32  B8 B32  B1 B32 B16 B32
row 3   B32  B8 B16 B32 B32 B16 B32  B4
row 2   B32  B2 B32 B16 B16 B32 B32  B8
row 1   B32 B16  B4  B8 B32 B32 B32 B16
column    1   2   3   4   5   6   7   8
```

Bits 32, 16 and 8 have 4, 2 and 1 units in every row and every column, so a systematic error of one row or one column moves each of them in proportion to its size. The remaining eight sites take one site in each row and column. Every bit except B1 is point-symmetric about the array's centre, and B1 and the inner dummy are each other's images next to the centre. Every centroid except that of B1 therefore lies exactly at the centre, and B1 lies half a pitch from it in row and column. Each row holds four bottom-plate nets (the row of the inner dummy holds a VSS track instead of a small bit), so four met2 tracks run under every row.

| Port | Layer | Function |
|---|---|---|
| TOP | met5, top edge | Top plates of all units |
| B32, B16, B8, B4, B2, B1 | met1, lower edge, right | Bottom plates, B32 nearest the array |
| VSS | met3 | Dummy ring and the inner dummy |

The ring's met3 is one closed loop, declared in `cell.facts["rings"]` by the grid code. `signoff run signoff/sar_adc8.toml --only drc,lvs,pex` on 2026-12-20 passed drc, lvs and pex for the cell.

The table below is read from `signoff extract signoff/sar_adc8.toml cap_array_binary6` (2026-12-20), which is committed as tests/cases/cap_array_binary6.extracted.spice and renewed by `make fixtures`. Each bit's capacitance to TOP, MiM and wiring, is set against its units times the mean unit of all 63 units, 10.085 fF. To read it yourself, run `python3 -m hadtile.extraction --array binary6 tests/cases/cap_array_binary6.extracted.spice`.

| Bit | Units | To TOP (fF) | Units x mean (fF) | Ratio error (%) | Error (units) |
|---|---|---|---|---|---|
| B32 | 32 | 322.326 | 322.706 | -0.118 | -0.038 |
| B16 | 16 | 161.315 | 161.353 | -0.024 | -0.004 |
| B8 | 8 | 80.841 | 80.677 | +0.204 | +0.016 |
| B4 | 4 | 40.514 | 40.338 | +0.437 | +0.018 |
| B2 | 2 | 20.233 | 20.169 | +0.317 | +0.006 |
| B1 | 1 | 10.098 | 10.085 | +0.129 | +0.001 |

The worst ratio error is +0.44 % (B4). The largest error in units is that of B32, which makes the step from code 31 to code 32 0.075 of a unit short. The small bits are high because their tracks are longer per unit. A met2 track runs under its row from the bit's leftmost unit to the buses and couples to TOP where it crosses a column gap, and a bit with one unit in a row crosses more gaps per unit. The tracks of bits 8, 4, 2 and 1 cross 3.5 gaps per unit (3 for B1) and those of B32 1.6, and B8 extracts 0.033 fF a unit above B32, about 17 aF a gap. Bits 32 and 16 therefore start every row as far left as their column counts allow. TOP carries 24.3 fF to VSS and the substrate.

## topplate_bus

The top-plate bus carries the MSB node of one array to a comparator input. It is a met4 line inside a closed VSS shield: a met4 wall on each side, a met3 floor below and a met5 roof above, joined into one net by via3 cuts under the walls and via4 cuts over them. The bus runs up along y. At the top end it widens into a met4 landing under one via4 cut and the met5 pad TOP, where the array's edge bus lands. The roof stops 1.6 um (m5.2) short of that pad, and a met4 end wall behind the landing closes the walls. At the bottom end the bus widens into IN, a met4 pad as wide as the comparator's INP and INN pads. IN reaches 0.3 um past the floor and the walls to the cell's bottom edge, so that the comparator's metal beyond that edge keeps its spacing. Place the cell with the middle of its bottom edge, which is its origin, on the middle of the comparator pad's top edge.

| Port | Layer | Position | Function |
|---|---|---|---|
| TOP | met5 | 2 x 2 um pad, centred on the axis 2.07 um below the top edge | MSB node, where the array's edge bus lands |
| IN | met4 | 0.76 x 0.76 um pad at the bottom edge, centred on the axis | To the comparator's INP or INN pad |
| VSS | met3 | floor, labelled near the top left corner | Shield |

The cross-section along the bus, with the defaults:

| Layer | Shape | Width (um) | Set by |
|---|---|---|---|
| met4 | bus | 0.30 | m4.1 |
| met4 | wall on each side, 0.30 um from the bus | 1.18 | one via4 cut with via4.4 on each side, space m4.2 |
| met3 | floor under the walls and the bus | 3.26 | |
| met5 | roof over the walls and the bus | 3.50 | m5.3 around the walls' via4 cuts |

The generator takes the length (the cell's height), the bus width and the space to the walls (`topplate_bus` in hadtile/primitives/bus.py). The bus width and space default to the kit's least values and cannot go below them. The shortest bus is 7.03 um, which still leaves one via4 cut in each wall under the roof. The cell was run through drc at 7.03 um, at 30 um with a 0.5 um bus and 0.6 um spaces, and with a 1.5 um bus. A wider space saves little, because in Magic's model the fringe onto floor and roof grows as the side coupling shrinks: the hand figure below falls only from 0.327 to 0.314 fF/um when the space grows from 0.3 to 1.0 um.

The netlist holds TOP and VSS only. IN is TOP's own metal, and signoff's pex refuses two ports on one net. Signoff's lvs refuses a schematic with no device, so tests/test_bus.py checks instead that TOP and IN are one net and VSS another, and that nothing else is drawn. The cell declares four covers for the ring check in `facts["rings"]`: the roof over the bus and both walls, the floor under them, and each wall beside the bus between IN and the drop. The fault shield_removed (tests/faults/shield_removed.patch) deletes the roof and leaves the cover declared.

The figures below come from tests/cases/topplate_bus.extracted.spice and topplate_bus_40.extracted.spice, which `make bus-fixtures` writes with `signoff extract` at 20 and 40 um, as `make bus-figures` prints them (run on 2026-12-20). The per-um figure is the difference of the two lengths over 20 um. The hand figure uses Magic's own coefficients, with each edge's fringe onto floor and roof cut off at the wall as Magic does.

| Figure | Value |
|---|---|
| TOP to VSS per um, extracted | 0.327 fF/um |
| TOP to VSS per um, hand | 0.327 fF/um (walls 0.216, floor and roof under and over the bus 0.046, fringe in the gaps 0.065) |
| TOP to VSS at 20 um | 6.94 fF |
| TOP to VSS at 40 um | 13.48 fF |
| TOP to the substrate, at both lengths | 0.277 fF |
| TOP to anything else | nothing |

The substrate coupling does not grow with length, so it comes from the ends, where the fringe of the TOP pad and of IN reaches past the floor. The substrate is tied to VSS in the tile, so it adds to the load like the shield does. Every um of bus adds 0.33 fF to its MSB node, so keep the bus short.

## cmos_switch

The CMOS sampling switch is a transmission gate from IN to OUT. MN and MP conduct while CLKS is high, and the falling edge of CLKS samples. Drive CLKSB as the complement of CLKS. When the switch opens, MN and MP release their channel charge, and about half of it lands on OUT. The dummies MND and MPD are half the size of their switches, have drain and source on OUT and take the opposite phase, so they turn on as the switch turns off and draw that half back. Each dummy also has two gate edges on OUT against its switch's one, so their clock feedthrough cancels as well.

| Port | Layer | Function |
|---|---|---|
| CLKS | met4 column | Clock, high to track. Gates MN and MPD |
| CLKSB | met4 column | Complement of CLKS. Gates MP and MND |
| IN | met4 column, left | Input |
| OUT | met4 column, between CLKS and CLKSB | Sampled node, to the MSB node of the DAC |
| VDD | met3 rail on the PMOS row's ring | n-well ring and PMOS bodies |
| VSS | met3 rail on the NMOS row's ring | p-tap ring and NMOS bodies |

| Device | Type | Fingers x W (um) | D | G | S | B | Role |
|---|---|---|---|---|---|---|---|
| MN | nfet | 8 x 2 | OUT | CLKS | IN | VSS | switch |
| MP | pfet | 8 x 4 | OUT | CLKSB | IN | VDD | switch |
| MND | nfet | 4 x 2 | OUT | CLKSB | OUT | VSS | charge-cancelling dummy |
| MPD | pfet | 4 x 4 | OUT | CLKS | OUT | VDD | charge-cancelling dummy |

Every device has L = 0.15 um. The PMOS row sits in an n-well ring above the NMOS row in a p-tap ring, and each row holds an end dummy, half of the charge-cancelling dummy's fingers, the switch's fingers, the other half and another end dummy. OUT runs over the middle of the fingers and IN below each row. Every other switch finger has drain and source exchanged, so that no IN strip stands beside an OUT strip of the next finger. This took the extracted IN to OUT coupling from 17.9 to 11.35 fF (`signoff extract`, 2026-12-21). Most of the rest lies inside the fingers, because Magic extracts 0.66 fF between the two strips of the 4 um pfet finger (build/devices/pfet_w4_l0p15.gds) drawn alone. IN, CLKS, OUT and CLKSB join the two rows on met4 columns, and OUT runs between the two clocks, so that their opposite edges couple into it alike. The sizes are parameters (`NMOS` and `PMOS` in hadtile/blocks/sampling.py). The finger count must be even, so that each dummy has exactly half, and a finger at least 1.3 um wide, because OUT runs over the middle of the fingers.

The LVS schematic is xschem/cmos_switch.sch, netlisted by `make` with the ports in the order CLKS CLKSB IN OUT VDD VSS. `signoff run signoff/sar_adc8.toml --only drc,lvs,pex` on 2026-12-21 passed drc, lvs (4 devices and 6 ports match, the dummies included) and pex (73.03 fF of wiring) for the cell, and the ring check finds pmos_nwell_ring and nmos_ptap_ring closed.

The switch is sized at ss_cold, where the gate drive is least near 1 V. The sizing bench (hadtile/sizing/cmos_switch.py) steps one side from either end of the input range (0.09 V or 1.71 V) to 19 final inputs across it, into 176.9 fF, with CLKS high for 5 ns and 0.1 ns edges. Each P-side step is paired with the N-side step mirrored about VCM from the other end, and the differential error as CLKS falls must stay within 0.25 LSB (3.17 mV). The THD estimate samples the dynamic bench's tone (6.016 MHz, 0.9 of full scale) differentially onto 176.9 fF a side with ideal clocks, reads the held difference 20 ns into each of 256 hold phases, and adds harmonics 2 to 9. The table gives runs of `python3 -m hadtile.sizing.cmos_switch --nmos Nx2 --pmos Nx4` on 2026-12-21.

| Fingers of MN and MP | Largest on-resistance, ss_cold (Ohm) | Settling error, ss_cold (mV) | THD, ss_cold (dBc) | THD, tt (dBc) |
|---|---|---|---|---|
| 4 | 9096 | 9.55 | -38.5 | -50.6 |
| 6 | 6064 | 3.53 | -41.1 | -49.7 |
| 8, drawn | 4548 | 1.51 | -42.2 | -47.8 |
| 12 | 3032 | 0.38 | -42.5 | -44.6 |

Eight fingers is the smallest size that settles, at half the limit, while six fingers miss it by 0.36 mV. A larger switch buys little THD. At ss_cold the THD comes from tracking, the on-resistance peak near 1 V lagging the tone, and it levels off near -42 dBc as the switch's own capacitance grows with the fingers. At tt it gets worse with size, because tracking alone would give -57 dBc there (the hand figure below) and the charge released as the switch opens takes over. Twelve fingers gain 0.3 dB at ss_cold, lose 3.2 dB at tt and add 37 fF to OUT while tracking, read from the settling tails. A transmission gate of any size therefore stays well above the -55 dBc that the converter's sampling switch must reach at 6 MHz, which is why the converter samples through the bootstrapped switch.

`make switch-sizing` reruns the drawn size at ss_cold and tt, about two minutes, and prints the figures below (run on 2026-12-21). The feedthrough comes from the extracted switch, tests/cases/cmos_switch.extracted.spice, which `make fixtures` renews.

| Figure | Value | Checked against |
|---|---|---|
| Largest on-resistance | 4548 Ohm at 0.98 V at ss_cold, 726 Ohm at tt | The settling tail below |
| Differential settling error at ss_cold | 1.51 mV (0.12 LSB), P side to 0.81 V from 1.71 V | Limit 3.17 mV |
| Last ns of the slowest side (to 0.99 V from 0.09 V) | time constant 1.121 ns | 4476 Ohm into 176.9 fF alone gives 0.792 ns, and into all 305.8 fF on OUT 1.369 ns |
| THD estimate | -42.2 dBc at ss_cold, -47.8 dBc at tt | Tracking alone by hand, the on-resistance curve into the 250.5 fF that the ss_cold tail gives: -43.0 dBc at ss_cold, -57.2 dBc at tt |
| IN to OUT, open, tt | 3.72 % of a step of IN | 11.35 fF of extracted coupling over 305.8 fF on OUT, 3.71 % |

While the switch is open, OUT carries 305.8 fF: the 176.9 fF load, 22.85 fF of wiring and 106 fF of junctions, overlaps and the channels of the dummies, which are on while the switch is open. All of it loads the MSB node during a conversion, and 3.7 % of any move of IN appears on OUT, so an input that moves by 0.1 V during a conversion shifts the held sample by 3.7 mV (0.29 LSB).

## bootstrap_switch

The bootstrapped switch connects IN to OUT while CLKS is high, with the main nfet's gate lifted to IN + VDD by a boost capacitor that is charged to VDD while CLKS is low. A cascoded stack pulls the gate down at the end of tracking. It is drawn in xschem/bootstrap_switch.sch, and `make` writes its LVS netlist with xschem. The boost capacitor is the channel of an nfet 12 x 2 um (989 fF by hand), chosen over MiM units for its area.

While the switch tracks, GATE, TOP and the stack's nodes ride on the input, so every nfet on them has its body in an isolated p-well that follows it. UPPER climbs to about 3 V while the switch tracks, so its deep n-well is tied to TOP, which never falls below UPPER. The bottom and lower wells are both tied to VDD, so they share one deep n-well, split by an n-well divider (see dnwell_ring). The nets are listed in `DEEP_WELLS` of hadtile/blocks/bootstrap.py.

| Well | Body | Deep n-well | Devices |
|---|---|---|---|
| bottom | BOTTOM | VDD, shared with the lower well | M1 (switch), M2 (boost capacitor), M8, M21 |
| upper | UPPER | TOP | M11, M12 |
| lower | LOWER | VDD, shared with the bottom well | M13, M15 |

M15 is an nfet follower of UPPER that holds LOWER. M5 holds BOTTOM at VSS through a local delay of CLKSB (M16 to M20) until TOP has shared its charge with GATE, and M3 and M4 are 0.42/0.5 so that BOTTOM stays behind OUT after a full-scale step. M21 (2/0.15), driven by GATE, is a second path from IN to BOTTOM that turns on only once GATE has risen, so that BOTTOM reaches the input by the end of the 5 ns track. M16 and M17 (the first inverter of the delay), M18 and M6 have two fingers each, so that on the extracted layout M5 pulls BOTTOM down soon enough at the start of the hold phase and M6 catches TOP at VDD. This is variant three_wells_gate_m21_fast_delay of the body study (the report [Body terminals of the bootstrapped switch](bootstrap_bodies.md)), which compares it with eight other edits of the schematic. Every other nfet stands on the VSS substrate in a p-tap ring, and every pfet in an n-well ring, M6 and M7 on the TOP well.

| Port | Layer | Function |
|---|---|---|
| CLKS, CLKSB | met4 columns | Sample clock and its complement, high tracks |
| IN | met4 column at the top edge | Input, VINP or VINN |
| OUT | met4 column at the bottom edge | The MSB node of one DAC side, landing on the array's TOP bus below |
| VDD | met3 line along the top edge | Supply |
| VSS | met3 line under the shared deep n-well | Ground |

### Layout

The cell is 52.48 x 21.82 um (1,145 um2), so it fits the converter's slot of 60 x 22 um and 1,300 um2 (`make` at commit 051387c). The column layout it replaces was 25.52 x 94.42 um. Every device, size, finger count and net of the schematic is drawn, and only the boost capacitor M2 has no dummy fingers.

| Region | Rows |
|---|---|
| Top left | The UPPER well (M11 and M12), with the TOP row (M6 and M7) under it, whose n-well merges with the well's band on TOP |
| Between the deep n-wells | The weak row (M3), and under it, beside the TOP row, the first inverter's nfet (M17) |
| Shared deep n-well, left half | The ON row (M8 and M21) over the switch row (M1), beside the boost capacitor (M2) |
| Shared deep n-well, right half | The cascode row (M13) over the follower (M15) |
| Under the TOP row | M20 and M19 |
| Along the bottom edge | M16 and M18, the hold row (M5), then M4, M10, M9 and M14 under the shared deep n-well |

The two deep n-wells stand 6.3 um apart (dnwell.3). Every n-well on VDD either keeps 4.5 um from both (nwell.7, which both of the kit's decks check without nets) or merges with the shared well's band, as the n-well of M4 and M10 does. The n-well of M16 and M18 ends where nwell.7 from the shared deep n-well's corner allows (`vdd_reach`). A row that stands alone across its well has no ring of its own, and the well's p-tap ring is its tap ring (the UPPER, cascode and capacitor rows). Its dummies reach the ring on both sides. Rows beside others in a well keep their own ring 0.145 um inside the well's, with psdm filling the gap. The bottom well is 20.39 x 13.59 um inside its ring, so no diffusion is more than 6.8 um from a tap (LU.2.1 allows 15 um).

Every net runs on its rows' met3 tracks, and met4 columns join the tracks of rows that stand above one another. The rows of each line are placed at one height, so that their tracks line up. A net whose tracks meet across the gap between two rows runs straight on in met3, and where they do not, the gap is widened to 0.98 um to hold one met4 column. This keeps the delay chain short, because DELAY and SLOW each need one short column and INVX two, and the hold row stands next to them. GATE runs on one met3 line from the UPPER row to the ON row, whose GATE tracks stand at one height, and IN and BOTTOM run the same way from the weak row to the ON row. ON crosses from the TOP row to the ON row on one met3 line above the weak row. The switch row's lowest BOTTOM rail lines up with the capacitor's lowest BOTTOM track. Three met3 lines along the top edge carry UPPER, TOP and VDD over the wells' bands, and four lines along the shared well's lower band carry VSS, CLKS, ON, IN and VDD to the rows along the bottom edge. CLKSB, whose rows stand at both ends of the bottom edge, runs on a met5 strap along it. Each well's p-tap ring is tied to its body by a met1 to met3 stack where a body track or line meets the ring, and each n-tap ring to its deep n-well's net (TOP or VDD) the same way under that net's column.

The table sums every capacitor that `signoff extract` writes on each net, to ground and to other nets, for this layout and for the column layout of commit 210be4c built with the same primitives (2026-12-21).

| Net | Column layout (fF) | This layout (fF) |
|---|---|---|
| GATE | 28.08 | 23.91 |
| TOP | 79.11 | 70.59 |
| BOTTOM | 145.26 | 93.22 |
| DELAY | 17.37 | 13.15 |
| INVX | 11.87 | 11.89 |
| OUT | 3.50 | 5.17 |

### Verification

`signoff run signoff/sar_adc8.toml --only drc,lvs,pex` at commit 051387c (2026-12-21) passes drc, lvs (21 devices and 6 ports match) and pex (386.4 fF of wiring) for the cell, and `make check-rings` finds all 24 loops closed. tests/test_bootstrap_switch.py flattens the cell, labels every met3 piece with its net and extracts it with Magic. Each of the 54 fingers comes out with the schematic's drain, gate, source and body. M1, M2, M8 and M21 are on BOTTOM, M11 and M12 on UPPER, M13 and M15 on LOWER and the other nfets on VSS, and the pfets are on VDD, except M6 and M7 on TOP.

The device voltage bench on the extracted cell (`signoff run signoff/sar_adc8.toml --only spec` at commit 254c32a, 2026-12-21, the same layout) gives these figures. The devices are named as in the schematic, and the margins are to 1.98 V and 0.3 V.

| Corner | max_terminal_v (V) | Margin (mV) | Where | max_forward_v (V) | Margin (mV) | Where | track_error_lsb |
|---|---|---|---|---|---|---|---|
| tt | 1.922 | 58 | M16 drain to source, code_0 | 0.268 | 32 | M6 source to body, rails_p0_n18 | 0.0055 |
| ss_cold | 1.953 | 27 | M16 drain to source, code_0 | 0.250 | 50 | M6 source to body, rails_p0_n18 | 0.0069 |
| ss_hot | 1.936 | 44 | M16 drain to source, code_0 | 0.275 | 25 | M6 source to body, code_15 | 0.0222 |
| ff_cold | 1.914 | 66 | M7 drain to gate, code_255 | 0.253 | 47 | M6 source to body, code_240 | 0.0021 |
| ff_hot | 1.909 | 71 | M7 drain to gate, code_255 | 0.269 | 31 | M6 source to body, rails_p0_n18 | 0.0008 |

Every row is met at every corner. The column layout gave 1.954 V and 0.285 V at worst (26 mV and 15 mV of margin). The tracking error stays under a tenth of its 0.25 LSB limit. Keep DELAY and INVX short when you move rows. An earlier column layout (commit d1dc549) added 13 fF of wiring to INVX and 18 fF to DELAY, so that at ss_cold DELAY reached 0.76 V 0.28 ns later than on the schematic. M5 then pulled BOTTOM down late at the start of the hold phase while M21 still held BOTTOM on IN and M7 passed the boost capacitor's charge to GATE, which left TOP 0.32 V below VDD and up to 2.14 V above GATE.

The report [Bootstrapped switch sizing](bootstrap_sizing.md) (`make bootstrap-sizing`, on the schematic) gives a THD of -57.3 dBc (ff_hot) to -60.7 dBc (ff_cold) at 5.6 MHz and 0.9 of full scale, within its -55 dBc limit at every corner, against -48.2 to -62.5 dBc without M21. The same report gives a settling error under 0.0001 LSB and 1.717 V from GATE to IN at tt, against 1.721 V by hand.

The switch study (the report [Sampling switches](switches.md), `python3 -m hadtile.studies.switches --switch bootstrap_switch` on the extraction of commit 48787ac, 2026-12-21) gives these figures on this layout. The worst THD at 0.9 of full scale is -69.4 dBc (run bootstrap_switch_ff_cold), within the -55 dBc budget at every corner. The column layout gave -72.6 dBc at worst.

| Corner | THD at 0.9 FS (dBc) | On-resistance, 0.1 to 1.7 V (ohm) | Full-scale step settled (ns) |
|---|---|---|---|
| tt | -72.9 | 170 to 182 | 1.21 |
| ss_cold | -69.9 | 162 to 173 | 1.31 |
| ss_hot | -74.0 | 224 to 239 | 1.64 |
| ff_cold | -69.4 | 131 to 140 | 0.92 |
| ff_hot | -75.3 | 179 to 191 | 1.14 |

The report [Body terminals of the bootstrapped switch](bootstrap_bodies.md) (`make bootstrap-bodies`, about 2 minutes) runs the device voltage bench on edits of the schematic that move nfet bodies off VSS. You can read there why each edit fails or holds. Variant three_wells_gate_m21_fast_delay, the one drawn, holds both rows at every corner on the schematic (1.931 V and 0.147 V at worst), with no p-well forward of its deep n-well by more than 0.089 V.

## SAR logic cells

The SAR logic is built from seven cells of the project's own. No cell of the kit's standard-cell libraries is used or copied. Every cell is drawn on one row template from bare sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 fingers, which Magic's generator draws without gate contacts or metal, and the generators in hadtile/logic/ add the gate contacts, taps, rails and wiring. The LVS reference of each cell is its xschem schematic (xschem/CELL.sch), and the generator keeps its own size table (`SIZES` and `NETS` in hadtile/logic/cells.py), which tests/test_logic_cells.py holds to the schematic netlists.

| Cell | Ports | Function | Size (um) |
|---|---|---|---|
| inverter_x1 | A Y VDD VSS | Y = not A, minimum drive | 1.09 x 4.24 |
| inverter_x2 | A Y VDD VSS | Y = not A, twice the widths of inverter_x1 | 1.53 x 4.24 |
| nand2 | A B Y VDD VSS | Y = not (A and B) | 1.53 x 4.24 |
| nor2 | A B Y VDD VSS | Y = not (A or B) | 2.41 x 4.24 |
| flip_flop | D CLK R Q VDD VSS | Q takes D on the rising edge of CLK, and R high clears Q at once | 8.14 x 4.24 |
| delay_cell | A Y VDD VSS | Y = A, delayed by a first inverter of 1 um long devices | 4.23 x 4.24 |
| plate_driver | A Y VREF VSS | Y = not A, pulled up to VREF, for one bottom plate of the DAC | 4.07 x 4.24 |

The row height is 4.24 um. The sizes are those printed by `make` at commit c74a524.

### Row template

The VSS rail runs along the bottom edge over a p-tap strip, and the VDD rail along the top edge over an n-tap strip in the n-well, so every cell has its own taps. The nfets stand on one line above the p-tap and the pfets hang from one line below the n-tap. Between them, the gate contacts sit at two heights, the n row just above the nfets and the p row just below the pfets.

| Feature | Height from the bottom edge (um) |
|---|---|
| VSS rail, met1 | 0 to 0.48 |
| p-tap | 0.125 to 0.415 |
| nfet diffusion | from 0.685, at most 0.84 wide |
| Gate contacts of the n row (licon) | 1.715 to 1.885 |
| Gate contacts of the p row (licon) | 2.255 to 2.425 |
| n-well | from 2.30 to the top edge |
| pfet diffusion | down from 3.50, at most 0.84 wide |
| n-tap | 3.77 to 4.06 |
| VDD rail, met1 | 3.76 to 4.24 |

A finger is at most 0.84 um wide, so a wider device is drawn as equal fingers (inverter_x2's pfet as two of 0.84 um). Fingers of one width whose facing terminals are on one net share that contact, as the series nfets of nand2 and the series pfets of nor2 do. A gate runs straight from the nfet to the pfet above it where both are on one net. Otherwise each gate has its own contact, in the n row for an nfet and in the p row for a pfet, and two contacts in one row stand at least 0.48 um apart. Inside a cell the wiring is li and met1. The flip-flop also uses met2 for RB and CLK.

Every port is labelled on met1. An input is a pad over its gate contact and an output is met1 over the output node, and each is at least 0.26 um wide, so that a via1 lands on it. The supplies are labelled on their rails.

### Abutment

Any two cells abut in either order, each plain or flipped about its vertical axis. The rails, the implants, the npc strip and, in every cell but plate_driver, the n-well run to the side edges and merge with the neighbour's. The p-tap stops 0.135 um and the n-tap 0.18 um (difftap.10) short of them. Every other shape keeps half its spacing rule from the side edges (0.135 um for diffusion, 0.105 um for poly, 0.085 um for li and licon, 0.095 um for mcon and 0.07 um for met1 and met2). The generator refuses a cell that breaks this.

plate_driver draws its pfet in an n-well of its own on VREF, 1.27 um (nwell.2a) from both side edges, because the n-well of a logic cell on VDD runs to its edge. Its VREF rail stops 0.14 um (m1.2) and its li strip over the n-tap 0.17 um (li.3) short of both edges. Its VSS rail, p-tap and implants run to the edges as in the other cells. When the SAR logic abuts drivers and logic cells, it must do three things:

- Join the VDD rails on both sides of each driver, or of each run of drivers, because the VDD rail is broken there.
- Join the VREF rails of neighbouring drivers, which stand 0.28 um apart, and bring VREF to them.
- Leave the VSS rail as it is, because it runs through every cell.

logic_abutment joins VDD with a met1 strap above each row and VREF with a met2 line over the top rail, with a via1 on each VREF rail. Only side-by-side abutment is checked. The cells keep every shape inside their top and bottom edges, but the n-well reaches the top edge, so keep rows apart or check their junction. logic_abutment stacks its rows 1.0 um apart.

### Devices

Every device has the width and length of its schematic. The nets are drain, gate and source, and the body is VSS for an nfet and the cell's supply (VDD, or VREF in plate_driver) for a pfet.

| Cell | Device | Type | W / L (um) | Fingers | D | G | S |
|---|---|---|---|---|---|---|---|
| inverter_x1 | MN | nfet | 0.42 / 0.15 | 1 | Y | A | VSS |
| | MP | pfet | 0.84 / 0.15 | 1 | Y | A | VDD |
| inverter_x2 | MN | nfet | 0.84 / 0.15 | 1 | Y | A | VSS |
| | MP | pfet | 1.68 / 0.15 | 2 | Y | A | VDD |
| nand2 | MN1 | nfet | 0.84 / 0.15 | 1 | Y | A | X |
| | MN2 | nfet | 0.84 / 0.15 | 1 | X | B | VSS |
| | MP1, MP2 | pfet | 0.84 / 0.15 | 1 | Y | A, B | VDD |
| nor2 | MN1, MN2 | nfet | 0.42 / 0.15 | 1 | Y | A, B | VSS |
| | MP1 | pfet | 1.68 / 0.15 | 2 | X | A | VDD |
| | MP2 | pfet | 1.68 / 0.15 | 2 | Y | B | X |
| delay_cell | MN1 | nfet | 0.42 / 1 | 1 | MID | A | VSS |
| | MP1 | pfet | 1.26 / 1 | 2 | MID | A | VDD |
| | MN2 | nfet | 0.42 / 0.15 | 1 | Y | MID | VSS |
| | MP2 | pfet | 0.84 / 0.15 | 1 | Y | MID | VDD |
| plate_driver | MN | nfet | 0.42 / 0.15 | 1 | Y | A | VSS |
| | MP | pfet | 1.26 / 0.15 | 2 | Y | A | VREF |
| flip_flop | M1 | pfet | 0.84 / 0.15 | 1 | X1 | D | VDD |
| | M2 | pfet | 0.84 / 0.15 | 1 | S1 | CLK | X1 |
| | M3 | nfet | 0.42 / 0.15 | 1 | S1 | D | X2 |
| | M4 | nfet | 0.42 / 0.15 | 1 | X2 | RB | VSS |
| | M5 | pfet | 0.42 / 0.15 | 1 | S1 | RB | VDD |
| | M6 | pfet | 0.84 / 0.15 | 1 | S2 | CLK | VDD |
| | M7 | nfet | 0.42 / 0.15 | 1 | S2 | S1 | X3 |
| | M8 | nfet | 0.42 / 0.15 | 1 | X3 | CLK | VSS |
| | M9 | pfet | 0.84 / 0.15 | 1 | QB | S2 | VDD |
| | M10 | nfet | 0.42 / 0.15 | 1 | QB | CLK | X4 |
| | M11 | nfet | 0.42 / 0.15 | 1 | X4 | S2 | X5 |
| | M12 | nfet | 0.42 / 0.15 | 1 | X5 | RB | VSS |
| | M13 | pfet | 0.84 / 0.15 | 1 | QB | RB | VDD |
| | M14 | nfet | 0.42 / 1 | 1 | QB | Q | VSS |
| | M15 | nfet | 0.42 / 0.15 | 1 | Q | QB | VSS |
| | M16 | pfet | 0.84 / 0.15 | 1 | Q | QB | VDD |
| | M17 | nfet | 0.42 / 0.15 | 1 | RB | R | VSS |
| | M18 | pfet | 0.84 / 0.15 | 1 | RB | R | VDD |

A recipe draws a fixed arrangement of fingers. nand2 and flip_flop refuse a device wider than one finger, nor2 wants two fingers for each pfet and one for each nfet, and delay_cell two for MP1 and one for every other device. Rework the recipe when a size change moves a device across 0.84 um.

### flip_flop

The flip-flop is drawn from left to right as the reset inverter (M17, M18), the first stage (M4 and M3 under M5, and M1 with M2), the second stage's nfets (M8, M7), the third stage (M10, M11, M12 and the keeper M14 under M6, M9 and M13) and the output inverter (M15, M16). The gates of M17 and M18, M4 and M5, M8 and M2, M10 and M6, M11 and M9, and M15 and M16 run straight from nfet to pfet. D joins M3 and M1 on a poly bar in the p row.

RB runs on a met2 track 1.38 um above the bottom edge, under every gate contact, and CLK on one 2.95 um above it, over every gate contact. Each RB contact therefore drops to its track and each CLK contact rises to its own, and no drop of one net crosses the track of the other. Every other net stays on li and met1. S1 runs on li under the n row from M3 to M7's gate, and QB on li from M10 to M14 and up to M13 and M15's gate.

### logic_abutment

logic_abutment is the test cell for abutment. Each of the 14 side edges of the seven cells meets each of the 14 exactly once, the left cell's edge first, which covers every ordered pair of cells in both orders with either, both or neither flipped. The order is a walk over a graph whose nodes are the edges and whose 196 arcs are the junctions (`sequence()` in hadtile/logic/abutment.py). Its 197 instances stand in seven rows of 29, each row beginning with the last instance of the row below. Every signal port of every instance is labelled as its own pin (I12_A for port A of the thirteenth instance), VDD, VREF and VSS run on met3 columns beside the rows, and the generated netlist holds every device of every instance (1,056).

### Verification

`signoff run signoff/sar_adc8.toml --only drc,lvs,pex` at commit c74a524 passes drc, lvs and pex for every logic cell and for logic_abutment.

| Cell | lvs | pex wiring (fF) |
|---|---|---|
| inverter_x1 | 2 devices and 4 ports match | 1.255 |
| inverter_x2 | 2 devices and 4 ports match | 1.583 |
| nand2 | 4 devices and 5 ports match | 2.019 |
| nor2 | 4 devices and 5 ports match | 2.939 |
| flip_flop | 18 devices and 6 ports match | 11.05 |
| delay_cell | 4 devices and 4 ports match | 3.901 |
| plate_driver | 2 devices and 4 ports match | 1.825 |
| logic_abutment | 1,056 devices and 525 ports match | 866.3 |

The cells draw no tap ring, because their taps are strips under the rails, so they declare nothing to the ring check. `make check-rings` finds no floating metal in any of them. tests/test_logic_cells.py flattens flip_flop, nand2 and nor2, labels every finger's terminals with its nets and extracts them with Magic, and every device comes out with the schematic's drain, gate, source, body, width and length.

The logic benches of the sign-off configuration (`signoff sim signoff/sar_adc8.toml logic_inverter_x1 ... logic_plate_driver` at commit c74a524) run on these extracted cells. Every function row is met at all five corners, and the flip-flop holds Q high and low for 45 ns. The figures at ss_cold are:

| Figure on the extracted cell | ss_cold | Limit |
|---|---|---|
| flip_flop, CLK to Q | 347 ps | |
| delay_cell, delay rising and falling | 559 ps and 574 ps | |
| plate_driver, time constant into 40 fF | 0.152 ns | 0.28 ns |
| plate_driver, settling to 1/1280 of a full VREF step | 1.31 ns (1.33 ns at ss_hot, the slowest corner) | 2 ns |

## sar_logic

sar_logic is the asynchronous SAR controller with the 24 bottom-plate drivers of the dac. It is built only from the seven SAR logic cells above. The schematic xschem/sar_logic.sch is drawn, and the layout is not (pending row hadtile:cell:sar_logic).

| Port | Direction | Function |
|---|---|---|
| CLKS | input | Sample clock. High clears every register and the sequencer and keeps CLKC low |
| VALID | input | Buffered valid output of the comparator, high while a decision is held |
| OUTP, OUTN | input | Buffered comparator outputs. OUTP high means that the P side was higher at the strobe |
| CLKC | output | Comparator clock, high to decide and low to reset |
| B64HP ... B1P, B64HN ... B1N | output | The dac's 24 bottom plates, with the dac's port names |
| D7 ... D0 | output | Code, offset binary, valid while RDY is high |
| RDY | output | Rises after the eighth decision, falls when CLKS rises |
| VDD, VREF, VSS | supply | Logic supply, plate driver supply, ground |

### Operation

While CLKS is high, every flip-flop is held cleared. The plate drivers then hold the H halves at VREF and the L halves and the single plates (B8, B1) at VSS. CLKS also passes through one delay_cell to the strobe gate, so CLKC rises about 0.4 ns after CLKS falls and the comparator decides the raw sample.

VALID enters through inverter_x1 and inverter_x2, so the comparator's buffer sees one minimum input. The buffered VALID clocks an eight-stage thermometer sequencer whose first stage takes VDD. The k-th rising edge of VALID therefore raises stage k, and that rising edge clocks OUTP and OUTN into the two registers of decision k (D7 and its N-side copy at the first decision, down to D0 alone at the eighth). Because the registers are clocked by the sequencer and not by VALID, they see OUTP and OUTN well after the comparator has settled them, and VALID carries the clock of eight flip-flops instead of 23.

| Decision | Register | Plates moved | P higher (D = 1) | N higher (D = 0) |
|---|---|---|---|---|
| 1 | D7 | bit 64 | B64HP falls, B64LN rises | B64HN falls, B64LP rises |
| 2 | D6 | bit 32 | B32HP falls, B32LN rises | B32HN falls, B32LP rises |
| 3 | D5 | bit 16 | B16HP falls, B16LN rises | B16HN falls, B16LP rises |
| 4 | D4 | bit 8 | B8N rises | B8P rises |
| 5 | D3 | bit 4 | B4HP falls, B4LN rises | B4HN falls, B4LP rises |
| 6 | D2 | bit 2 | B2HP falls, B2LN rises | B2HN falls, B2LP rises |
| 7 | D1 | bit 1 | B1N rises | B1P rises |
| 8 | D0 | none | | |

An H-half driver takes its register's output directly, and an L-half or single driver takes the other side's register through inverter_x1. Both registers of a decision are written by one edge, so no plate moves before the decision is known. D0 has no N-side register.

CLKC is the strobe gate's nand2 of two conditions through inverter_x2: sampling is over and the last decision has not been made (nor2 of the delayed CLKS and the last sequencer stage), and the delayed VALID is low. The delayed VALID comes from a chain of delay_cell stages, so CLKC falls one chain delay after VALID rises and rises again one chain delay after VALID falls. VALID rising to the next strobe is therefore twice the chain delay plus the comparator's reset time, and the DAC settles in that time. After the eighth decision the last sequencer stage raises RDY through two inverters and holds CLKC low until CLKS rises.

The chain has two stages (`DELAY_STAGES` in hadtile/logic/sar_schematic.py), which gives at least 2.42 ns from VALID to the next strobe at ss_cold with the logic bench's stand-in, against a target of 2.4 ns. To change the stage count, edit `DELAY_STAGES` and run `python3 -m hadtile.logic.sar_schematic`, which rewrites xschem/sar_logic.sch and .sym. tests/test_sar_logic.py requires the committed schematic to equal the generator's output.

Note that a decision register's CLK stays high from its decision until CLKS rises, up to 45 ns, while its D input keeps changing. The flip-flop's hold of state was characterised with CLK low only. CLKS must not stay low for longer than the 45 ns of a 20 MS/s clock with 5 ns of tracking, because at ff and 85 C the registers lose their bits when CLK stays high much longer. The logic bench reads the code just before CLKS rises, at every corner, and found no lost bit.

### Devices

| Cell | Instances | Devices |
|---|---|---|
| flip_flop | 23 (8 sequencer, 15 registers) | 414 |
| plate_driver | 24 | 48 |
| inverter_x1 | 17 | 34 |
| inverter_x2 | 3 | 6 |
| delay_cell | 3 (one after CLKS, two in the chain) | 12 |
| nand2, nor2 | 1 each | 8 |
| Total | 72 | 522 |

`make schematics` writes the hierarchical netlist build/netlist/sar_logic.spice. Because several xschem runs started at once can cut a hierarchical netlist short, tests/test_sar_logic.py counts the transistors of the netlist with every subcircuit expanded and requires the schematic's 522.
