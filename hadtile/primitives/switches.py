"""Bridge-node reset switch"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import rings
from hadtile.primitives.via_stack import draw_stack, smallest_side_nm

PORTS = ["BRIDGE", "RESET", "VCM", "VSS"]

# side of the VSS pad on met3
VSS_PAD = 1000

# Reset switch size: it must pull the bridge node back to VCM within the
# 5 ns track phase at ss and -20 C, where 1 um left 0.8 V of a 1 V swing.
WIDTH_UM = 8.0
LENGTH_UM = 0.15


@dataclass(frozen=True)
class Terminals:
    """Shapes of the placed device in the cell, in nm."""

    diff: db.Box
    poly: db.Box
    drain: db.Box  # met1 strip above the gate
    source: db.Box  # met1 strip below it
    gates: tuple[db.Box, db.Box]  # met1 contact pads, left then right


@dataclass(frozen=True)
class Routes:
    """Landing boxes of the wiring inside the ring."""

    drain: db.Box  # met1 to met4 over the drain strip
    source: db.Box  # met1 to met2 over the source strip
    columns: tuple[db.Box, db.Box]  # met1 from each gate pad down to RESET
    reset: tuple[int, int]  # bottom and top of the RESET stripe
    vcm: tuple[int, int]


def _boxes(layout: db.Layout, device: db.Cell, name: str, trans: db.Trans) -> list[db.Box]:
    region = db.Region(device.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    return [polygon.bbox().transformed(trans) for polygon in region.each()]


# place the device
def place(draw: Drawing, device: db.Cell) -> Terminals:
    """Place the device at the origin, turned so that its width runs along x."""
    trans = db.Trans(db.Trans.R90, 0, 0)
    draw.cell.insert(db.CellInstArray(device.cell_index(), trans))

    layout = draw.layout
    (diff,) = _boxes(layout, device, "diff", trans)
    poly = db.Box()
    for box in _boxes(layout, device, "poly", trans):
        poly += box
    strips = sorted((box for box in _boxes(layout, device, "met1", trans) if box.width() > box.height()),
                    key=lambda box: box.bottom)
    pads = sorted((box for box in _boxes(layout, device, "met1", trans) if box.width() <= box.height()),
                  key=lambda box: box.left)
    if len(strips) != 2 or len(pads) != 2:
        raise RuntimeError(f"unexpected met1 in {device.name}: {len(strips)} strips, {len(pads)} gate pads")
    return Terminals(diff, poly, strips[1], strips[0], (pads[0], pads[1]))


# plan the landings
def plan(terminals: Terminals) -> Routes:
    """Landings on the drain above the gate, and on the source and the gates below it."""
    landing, _ = smallest_side_nm("met1", "met2")
    space = tech.nm(tech.rule("m2.2"))
    drain_height, _ = smallest_side_nm("met1", "met4")
    drain = terminals.drain
    drain_box = db.Box(drain.left, drain.bottom, drain.right, drain.bottom + drain_height)

    source = terminals.source
    source_box = db.Box(source.left, source.top - landing, source.right, source.top)
    vcm = (source_box.bottom, source_box.top)
    reset = (vcm[0] - space - landing, vcm[0] - space)

    # Each column runs outward from its pad, clear of the source and drain strips.
    left, right = terminals.gates
    columns = (
        db.Box(left.right - landing, reset[0], left.right, left.top),
        db.Box(right.left, reset[0], right.left + landing, right.top),
    )
    gap = tech.nm(tech.rule("m1.2"))
    for column in columns:
        for strip in (source_box, drain_box):
            if column.enlarged(gap - 1, gap - 1).overlaps(strip):
                raise RuntimeError(f"gate column {column} is within m1.2 of {strip}")
    return Routes(drain_box, source_box, columns, reset, vcm)


# draw the p-tap ring
def ring(draw: Drawing, terminals: Terminals, routes: Routes) -> dict:
    """Draw the body tie around the device and its met1, and a VSS stack to met3 at the top left."""
    # The ring's psdm reaches psd.5b into the inner box and the device's nsdm
    # nsd.5a beyond its diff, so difftap.3 keeps the implants apart as well.
    inner = terminals.diff.enlarged(tech.nm(tech.rule("difftap.3")), tech.nm(tech.rule("difftap.3")))
    inner += terminals.poly.enlarged(tech.nm(tech.rule("poly.5")), tech.nm(tech.rule("poly.5")))
    gap = tech.nm(tech.rule("m1.2"))
    for box in (routes.drain, routes.source, *routes.columns):
        inner += box.enlarged(gap, gap)
    inner = db.Box(-tech.snap_up(-inner.left), -tech.snap_up(-inner.bottom),
                   tech.snap_up(inner.right), tech.snap_up(inner.top))
    facts = rings.draw_ring(draw, rings.PTAP, inner)

    # The ring's psdm reaches past its metal, so the cell's edge is the psdm's.
    grow = max(band.grow_nm() for band in rings.PTAP.bands)
    edge = facts["outer"].enlarged(grow, grow)
    facts["edge"] = edge

    # stack VSS from the top band to a met3 pad
    outer = facts["outer"]
    pad = db.Box(edge.left, edge.top - VSS_PAD, edge.left + VSS_PAD, edge.top)
    band = db.Box(outer.left, outer.top - facts["width_nm"], pad.right, outer.top)
    draw_stack(draw, band, "met1", "met3", name="VSS stack")
    draw.box("met3", pad.left, pad.bottom, pad.right, pad.top)
    draw.label("met3", "VSS", pad.center().x, pad.center().y)
    facts["pad"] = pad
    return facts


# route the drain to met5
def route_drain(draw: Drawing, routes: Routes, ring_facts: dict) -> db.Box:
    """Stack the drain to met4, clear of the VSS pad, and rise to a met5 pad at the top edge."""
    # square met5 pad that meets m5.4 on its own
    edge = ring_facts["edge"]
    side = max(tech.nm(tech.rule("m5.1")), tech.snap_up(math.ceil(math.sqrt(tech.rule("m5.4")) * 1000)))
    right = min(routes.drain.right, edge.right)
    pad = db.Box(right - side, edge.top - side, right, edge.top)
    clear = ring_facts["pad"].right + tech.nm(tech.rule("m3.2"))
    if pad.left < clear:
        raise RuntimeError(f"the BRIDGE pad {pad} is within m3.2 of the VSS pad")

    # The stack sits under the pad only: the drain's met1 carries the current
    # along the finger, and a full-length stack added 6 fF to the bridge node.
    drain = db.Box(pad.left, routes.drain.bottom, right, routes.drain.top)
    draw_stack(draw, drain, "met1", "met4", name="drain stack")
    draw.box("met4", pad.left, drain.bottom, pad.right, pad.top)
    draw_stack(draw, pad, "met4", "met5", name="BRIDGE pad")
    draw.label("met5", "BRIDGE", pad.center().x, pad.center().y)
    return pad


# route the source and gate to met2 stripes
def route_source_and_gate(draw: Drawing, routes: Routes, ring_facts: dict) -> dict[str, db.Box]:
    """Run VCM and RESET on met2 across the whole cell, VCM over the source and RESET below it."""
    edge = ring_facts["edge"]
    draw_stack(draw, routes.source, "met1", "met2", name="source landing")
    for column in routes.columns:
        draw.box("met1", column.left, column.bottom, column.right, column.top)
        landing = db.Box(column.left, routes.reset[0], column.right, routes.reset[1])
        draw_stack(draw, landing, "met1", "met2", name="gate landing")

    stripes = {}
    for net, (bottom, top) in (("VCM", routes.vcm), ("RESET", routes.reset)):
        stripe = draw.box("met2", edge.left, bottom, edge.right, top)
        draw.label("met2", net, stripe.center().x, stripe.center().y)
        stripes[net] = stripe
    return stripes


# write the netlist
def netlist(name: str, device: devices.Device) -> Netlist:
    result = Netlist(name, PORTS)
    result.device("M1", ["BRIDGE", "RESET", "VCM", "VSS"], device.model, w=device.parameters["w"], l=device.parameters["l"])
    return result


def reset_switch(width_um: float = WIDTH_UM, length_um: float = LENGTH_UM,
                 name: str = "reset_switch") -> Cell:
    """One nfet that ties BRIDGE (drain) to VCM (source) while RESET is high, inside a p-tap ring.

    The device's centre is the origin. BRIDGE leaves on a met5 pad and VSS on a
    met3 pad, both at the top edge. VCM and RESET run on met2 from the left
    edge to the right one, so that neighbouring switches join by straight lines.
    """
    tech.cell_name(name)
    device_spec = devices.nfet(width_um, length_um)
    layout, cell, draw = new_cell(name)
    device = devices.load(layout, device_spec)

    terminals = place(draw, device)
    routes = plan(terminals)
    ring_facts = ring(draw, terminals, routes)
    bridge = route_drain(draw, routes, ring_facts)
    stripes = route_source_and_gate(draw, routes, ring_facts)

    box = cell.bbox()
    facts = {
        "pins": {
            "BRIDGE": ("met5", bridge),
            "RESET": ("met2", stripes["RESET"]),
            "VCM": ("met2", stripes["VCM"]),
            "VSS": ("met3", ring_facts["pad"]),
        },
        "size_nm": (box.width(), box.height()),
        "bbox": box,
        "ring": ring_facts,
        "device": device_spec.name,
        "rings": [rings.declare(rings.PTAP, ring_facts)],
    }
    return Cell(layout, cell, netlist(name, device_spec), facts)
