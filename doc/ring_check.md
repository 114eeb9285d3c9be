# Ring check

The dummy rings of the capacitor arrays and the tap rings of the devices must be closed, and no metal may float beside the comparator's input nodes. lvs drops shorted dummies and sees no device in floating metal, so the project checks both itself. Every generator declares the rings and shields of its cell in `cell.facts["rings"]`, and `make` writes the list beside the GDS as build/rings/CELL.json. The ring check (hadtile/check_rings.py) reads build/gds/CELL.gds with klayout.db and checks each cell for three things:

- Every declared loop is closed on each of its layers and joined to its net.
- Every declared cover is complete and drawn on its net.
- Every piece of li1 and met1 to met5 reaches a label or a device terminal.

Pieces are joined through mcon, via, via2, via3 and via4. A via3 over capm lands on the MiM top plate, never on the met3 under it. A device terminal is a diffusion or tap reached through licon, poly, a capm top plate or the met3 under a capm (a bottom plate). A cell with an empty list still gets the floating-metal check.

You can check every built cell, or only some:

```
make check-rings
python3 -m hadtile.check_rings unit_cap dac
```

The check reads build/ as it stands and never rebuilds, so run `make` first. It prints one line for each declaration, each floating piece and each cell, and exits non-zero when any of them fails. A missing GDS, a declared layer that the layout does not hold, a built cell without its json, and an unreadable or malformed json each fail the cell. It took 1.3 s for the 24 cells of commit c74a524.

## Declarations

Each declaration is a plain dict, with coordinates in nm in the cell's own frame.

| Key | Loop | Cover |
|---|---|---|
| kind | `"loop"` | `"cover"` |
| name | Unique in the cell | Unique in the cell |
| net | Net whose label the shapes must reach | The same |
| layers | Layer names of hadtile.tech | The same |
| outer, inner | [left, bottom, right, top] of the ring's band | |
| box | | [left, bottom, right, top] to be covered |

On each layer of a loop, the shapes inside the band between the outer and the inner box must merge into one polygon with a hole that holds the inner box. A gap of one 5 nm grid step opens it, and so do corners that only touch. Implant and well layers (psdm, nsdm, nwell) are checked for closure only, because they carry no net. On each layer of a cover, shapes of the named net must cover the box completely.

```
{"kind": "loop", "name": "dummy_ring", "net": "VSS", "layers": ["met3"],
 "outer": [-1200, -1200, 12660, 8280], "inner": [2660, 1200, 8800, 5880]}
```

The shared parts are `cap_grid.declare` for a grid's dummy ring, `rings.declare` for a ring drawn by `draw_ring`, and `rings.moved` for the declarations of a placed cell in its parent's frame.

| Cell | Declarations |
|---|---|
| unit_cap, cap_array_bridge7, cap_array_binary6 | dummy_ring (VSS, met3) |
| dac | dummy_ring_p and dummy_ring_n (VSS, met3), switch_ptap_ring_p and switch_ptap_ring_n (VSS, tap, psdm, li, met1) |
| reset_switch, ptap_ring, input_pair, latch_pair | ptap_ring (VSS, tap, psdm, li, met1) |
| nwell_ring, latch_pair_p | nwell_ring (VDD, tap, nsdm, li, met1, nwell) |
| dnwell_ring | ptap_ring (body net, tap, psdm, li, met1), ntap_ring (well net, tap, nsdm, li, met1), nwell_band (well net, nwell, dnwell) |
| comparator | One ring for each row: input_pair_ptap_ring, tail_ptap_ring, latch_pair_ptap_ring and nand_n_ptap_ring like ptap_ring, nand_p_nwell_ring, latch_pair_p_nwell_ring and precharge_nwell_ring like nwell_ring |
| topplate_bus | bus_roof (VSS, met5), bus_floor (VSS, met3), bus_wall_left and bus_wall_right (VSS, met4), all covers |
| cmos_switch | pmos_nwell_ring like nwell_ring, nmos_ptap_ring like ptap_ring |
| bootstrap_switch | One ring for each row that has its own, named after the row and its kind (switch_bottom_ptap_ring on BOTTOM, hold_ptap_ring on VSS), the three loops of the UPPER well's dnwell_ring, prefixed upper_well_, and the three loops of each half of the divided deep n-well, prefixed bottom_well_ and lower_well_ |
| via_stack, the SAR logic cells and logic_abutment | None, because the logic cells' taps are strips under their rails |

## Faults

Six planted faults test the check, each with `make check-rings` as its command. The first four damage a copy of a built GDS after `make` (scripts under tests/faults/). guard_ring_removed and shield_removed are patches of the generators.

| Fault | Damage | Line that catches it |
|---|---|---|
| unit_cap_dummy_deleted | The middle dummy of unit_cap's bottom ring row deleted | `FAIL unit_cap: floating met4` (and the ring open) |
| unit_cap_ring_cut | The lowest met3 link of unit_cap's left ring column deleted | `FAIL unit_cap: loop dummy_ring (VSS) open on met3` |
| bridge7_edge_dummy_deleted | The bottom ring dummy below the MSB unit of B64L deleted | `FAIL cap_array_bridge7: loop dummy_ring (VSS) open on met3` (and its strap floating) |
| bridge7_landing_floating | The via4 of the MSB node's lowest landing in the rightmost column deleted | `FAIL cap_array_bridge7: floating met4` |
| guard_ring_removed | The tap, contacts, li and met1 of the input pair's p-tap ring deleted in the comparator | `FAIL comparator: loop input_pair_ptap_ring (VSS) open on tap, li, met1` |
| shield_removed | The met5 roof of topplate_bus deleted | `FAIL topplate_bus: cover bus_roof (VSS) has a hole in met5` |

