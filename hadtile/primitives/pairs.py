"""Matched pairs and finger rows"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import rings
from hadtile.primitives.via_stack import VIAS, draw_stack, smallest_side_nm

MODELS = {"nfet": (devices.nfet, rings.PTAP), "pfet": (devices.pfet, rings.NTAP)}

# Sizes of the comparator's pairs, fingers x width (um)
LENGTH_UM = 0.15
INPUT_PAIR = (4, 2.0)
LATCH_PAIR = (2, 1.0)
LATCH_PAIR_P = (2, 1.0)


@dataclass(frozen=True)
class Finger:
    """One single-finger device of a row; a dummy has no device name.

    The drain leaves upward and the source downward, or the other way round
    when flipped.
    """

    device: str
    drain: str
    gate: str
    source: str
    flipped: bool = False

    @property
    def dummy(self) -> bool:
        return not self.device

    @property
    def up(self) -> str:
        return self.source if self.flipped else self.drain

    @property
    def down(self) -> str:
        return self.drain if self.flipped else self.source


@dataclass(frozen=True)
class Terminals:
    """Shapes of one placed finger, in nm."""

    diff: db.Box
    left: db.Box  # met1 strip
    right: db.Box
    top: db.Box  # met1 gate pads
    bottom: db.Box

    def up_strip(self) -> db.Box:
        return self.right

    def down_strip(self) -> db.Box:
        return self.left


@dataclass(frozen=True)
class Bus:
    net: str
    box: db.Box  # met1
    column: int  # x of the edge column that lifts it to its track


@dataclass(frozen=True)
class Plan:
    """Where each net runs: a met3 track (bottom, top) and the two gate buses."""

    tracks: dict[str, tuple[int, int]]
    buses: tuple[Bus, ...]


def _spacing(name: str) -> int:
    return tech.nm(tech.rule(name))


LANDING = smallest_side_nm("met1", "met2")[0]  # met1 to met2 over a strip or a bus
VERTICAL = smallest_side_nm("met2", "met3")[0]  # met2 riser and its via2 landing
TRACK_SPACE = _spacing("m3.2")


def common_centroid(fingers: int) -> str:
    """The order A B B A, repeated, for fingers of each device."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers per device must be an even number of at least 2, not {fingers!r}")
    return "ABBA" * (fingers // 2)


def smallest_width_nm() -> tuple[int, str]:
    """The narrowest finger whose drain and source landings keep m2.2 apart."""
    return 2 * LANDING + _spacing("m2.2"), "2 x met1 to met2 landing + m2.2"


def _boxes(layout: db.Layout, device: db.Cell, name: str, trans: db.Trans) -> list[db.Box]:
    region = db.Region(device.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    return [polygon.bbox().transformed(trans) for polygon in region.each()]


def _region(draw: Drawing, name: str) -> db.Region:
    return db.Region(draw.cell.begin_shapes_rec(draw.layer(name))).merged()


# place the fingers
def place(draw: Drawing, device: db.Cell, count: int) -> list[Terminals]:
    """Place count fingers side by side with their width along y, diffs difftap.3 apart."""
    layout = draw.layout
    (diff,) = _boxes(layout, device, "diff", db.Trans())
    pitch = tech.snap_up(diff.width() + _spacing("difftap.3"))
    placed = []
    for index in range(count):
        trans = db.Trans(index * pitch, 0)
        draw.cell.insert(db.CellInstArray(device.cell_index(), trans))
        metal = _boxes(layout, device, "met1", trans)
        strips = sorted((box for box in metal if box.height() > box.width()), key=lambda box: box.left)
        pads = sorted((box for box in metal if box.height() <= box.width()), key=lambda box: box.bottom)
        if len(strips) != 2 or len(pads) != 2:
            raise RuntimeError(f"unexpected met1 in {device.name}: {len(strips)} strips, {len(pads)} gate pads")
        placed.append(Terminals(diff.transformed(trans), strips[0], strips[1], pads[1], pads[0]))

    # Each finger's implant ends nsd.5a past its diff, so neighbours would
    # leave a sliver under nsd.2; one implant spans the whole row instead.
    for implant in ("nsdm", "psdm"):
        boxes = _boxes(layout, device, implant, db.Trans())
        if boxes:
            (box,) = boxes
            draw.box(implant, box.left, box.bottom, box.right + (count - 1) * pitch, box.top)
    return placed


# widen the idle gate pads
def widen_pads(draw: Drawing, fingers: list[Finger], terminals: list[Terminals], routes: Plan) -> None:
    """Widen every gate pad that no stub joins until it meets m1.6 on its own."""
    area = int(round(tech.rule("m1.6") * 1e6))
    for finger, spot in zip(fingers, terminals):
        if finger.dummy:
            continue
        idle = [spot.bottom] if finger.gate == routes.buses[0].net else [spot.top]
        for pad in idle:
            width = tech.snap_up(-(-area // pad.height()))
            width += width % (2 * tech.GRID_NM)
            if width > pad.width():
                x = pad.center().x
                draw.box("met1", x - width // 2, pad.bottom, x + width // 2, pad.top)


# plan the tracks and gate buses
def plan(fingers: list[Finger], terminals: list[Terminals], supply: str) -> Plan:
    """Drain nets above the row, source nets and the supply below it, gates on two met1 buses.

    The first tracks sit over the strips' ends, so a landing and its via2 stack
    there. Gate nets without a strip get tracks above the drains.
    """
    active = [finger for finger in fingers if not finger.dummy]
    gates = list(dict.fromkeys(finger.gate for finger in active))
    if len(gates) > 2:
        raise ValueError(f"a row has at most two gate nets, not {', '.join(gates)}")
    up = list(dict.fromkeys(finger.up for finger in active))
    down = list(dict.fromkeys(finger.down for finger in active))
    up += [net for net in gates if net not in up and net not in down]
    if supply not in up and supply not in down:
        down.append(supply)

    diff = terminals[0].diff
    pitch = VERTICAL + TRACK_SPACE
    first = max(diff.top - VERTICAL, TRACK_SPACE // 2)
    tracks = {}
    for index, net in enumerate(up):
        bottom = first + index * pitch
        tracks.setdefault(net, (bottom, bottom + VERTICAL))
    first = min(diff.bottom + VERTICAL, -(TRACK_SPACE // 2))
    for index, net in enumerate(down):
        top = first - index * pitch
        if net in tracks:
            raise ValueError(f"net {net} would run both above and below the row")
        tracks[net] = (top - VERTICAL, top)

    # gate buses: the first gate net above the row, lifted at the left dummy
    gap = _spacing("m1.2")
    buses = []
    for index, net in enumerate(gates):
        users = [spot for spot, finger in zip(terminals, fingers) if not finger.dummy and finger.gate == net]
        if index == 0:
            pad = users[0].top
            column = terminals[0].diff.center().x
            box = db.Box(column - VERTICAL // 2, pad.top + gap,
                         max(spot.top.right for spot in users), pad.top + gap + LANDING)
        else:
            pad = users[0].bottom
            column = terminals[-1].diff.center().x
            box = db.Box(min(spot.bottom.left for spot in users), pad.bottom - gap - LANDING,
                         column + VERTICAL // 2, pad.bottom - gap)
        buses.append(Bus(net, box, column))
    return Plan(tracks, tuple(buses))


def _via(draw: Drawing, box: db.Box, layer: str) -> None:
    """Cuts of one via layer in box, inside its enclosures."""
    (via,) = [via for via in VIAS if via.layer == layer]
    inside = box.enlarged(-via.enclosure_nm(), -via.enclosure_nm())
    draw.cuts(layer, inside, via.size_nm(), via.space_nm())


def _rise(draw: Drawing, x: int, start: db.Box, track: tuple[int, int]) -> None:
    """A met2 riser at x from a landing to its track, with via2 on the track.

    The track's own met3 meets m3.6, so the via2 is drawn without a stack of
    its own, which would be too small on its own.
    """
    left, right = x - VERTICAL // 2, x + VERTICAL // 2
    draw.box("met2", left, min(start.bottom, track[0]), right, max(start.top, track[1]))
    _via(draw, db.Box(left, track[0], right, track[1]), "via2")


# route drains and sources
def route_strips(draw: Drawing, fingers: list[Finger], terminals: list[Terminals], routes: Plan) -> None:
    """Land each active finger's upper strip end on its up net and the lower end on its down net."""
    for finger, spot in zip(fingers, terminals):
        if finger.dummy:
            continue
        for strip, net, upward in ((spot.up_strip(), finger.up, True), (spot.down_strip(), finger.down, False)):
            x = strip.center().x
            if upward:
                landing = db.Box(x - VERTICAL // 2, strip.top - LANDING, x + VERTICAL // 2, strip.top)
            else:
                landing = db.Box(x - VERTICAL // 2, strip.bottom, x + VERTICAL // 2, strip.bottom + LANDING)
            draw_stack(draw, landing, "met1", "met2", name=f"{net} landing")
            _rise(draw, x, landing, routes.tracks[net])


# route the gates
def route_gates(draw: Drawing, fingers: list[Finger], terminals: list[Terminals], routes: Plan) -> None:
    """Stub each gate pad to its bus, and lift each bus to its track at an end column."""
    for index, bus in enumerate(routes.buses):
        draw.box("met1", bus.box.left, bus.box.bottom, bus.box.right, bus.box.top)
        for finger, spot in zip(fingers, terminals):
            if finger.dummy or finger.gate != bus.net:
                continue
            if index == 0:
                draw.box("met1", spot.top.left, spot.top.top, spot.top.right, bus.box.bottom)
            else:
                draw.box("met1", spot.bottom.left, bus.box.top, spot.bottom.right, spot.bottom.bottom)
        landing = db.Box(bus.column - VERTICAL // 2, bus.box.bottom, bus.column + VERTICAL // 2, bus.box.top)
        draw_stack(draw, landing, "met1", "met2", name=f"{bus.net} bus landing")
        _rise(draw, bus.column, landing, routes.tracks[bus.net])


# tie the dummies
def cover_dummies(draw: Drawing, fingers: list[Finger], terminals: list[Terminals]) -> list[db.Box]:
    """Join every terminal of a dummy in one met1 plate."""
    plates = []
    for finger, spot in zip(fingers, terminals):
        if finger.dummy:
            box = spot.left + spot.right + spot.top + spot.bottom
            plates.append(draw.box("met1", box.left, box.bottom, box.right, box.top))
    return plates


def tie_dummies(draw: Drawing, plates: list[db.Box], terminals: list[Terminals], inner: db.Box) -> None:
    """Run each dummy plate's strips across to the nearer side of the ring."""
    strip = terminals[0].left
    for plate in plates:
        if plate.center().x - inner.left < inner.right - plate.center().x:
            draw.box("met1", inner.left, strip.bottom, plate.left, strip.top)
        else:
            draw.box("met1", plate.right, strip.bottom, inner.right, strip.top)


# draw the tap ring
def ring(draw: Drawing, kind: rings.RingKind, routes: Plan) -> dict:
    """The ring keeps every diff, poly and met1 of the row at its spacing and spans every track."""
    grown = _region(draw, "diff").sized(_spacing("difftap.3"))
    grown += _region(draw, "poly").sized(_spacing("poly.5"))
    grown += _region(draw, "met1").sized(_spacing("m1.2"))
    inner = grown.bbox()
    for bottom, top in routes.tracks.values():
        inner += db.Box(inner.left, bottom, inner.right, top)
    inner = db.Box(-tech.snap_up(-inner.left), -tech.snap_up(-inner.bottom),
                   tech.snap_up(inner.right), tech.snap_up(inner.top))
    facts = rings.draw_ring(draw, kind, inner)
    facts["edge"] = draw.cell.bbox()
    return facts


# draw the tracks and the supply ties
def draw_tracks(draw: Drawing, routes: Plan, ring_facts: dict, supply: str) -> dict[str, db.Box]:
    """Run every track across the cell and stack the supply's onto both sides of the ring."""
    edge, inner, outer = ring_facts["edge"], ring_facts["inner"], ring_facts["outer"]
    tracks = {}
    for net, (bottom, top) in routes.tracks.items():
        tracks[net] = draw.box("met3", edge.left, bottom, edge.right, top)
        if net != supply:
            continue
        for side in (db.Box(outer.left, bottom, inner.left, top), db.Box(inner.right, bottom, outer.right, top)):
            draw.box("met2", side.left, side.bottom, side.right, side.top)
            _via(draw, side, "via")
            _via(draw, side, "via2")
    return tracks


# label the ports
def label(draw: Drawing, tracks: dict[str, db.Box]) -> None:
    for net, box in tracks.items():
        draw.label("met3", net, box.center().x, box.center().y)


# write the netlist
def netlist(name: str, ports: list[str], fingers: list[Finger], device: devices.Device, body: str) -> Netlist:
    """One line for each device, its fingers as m."""
    result = Netlist(name, ports)
    grouped: dict[str, list[Finger]] = {}
    for finger in fingers:
        if not finger.dummy:
            grouped.setdefault(finger.device, []).append(finger)
    for device_name, members in grouped.items():
        nets = {(finger.drain, finger.gate, finger.source) for finger in members}
        if len(nets) != 1:
            raise ValueError(f"fingers of {device_name} are not all on the same nets")
        (drain, gate, source), = nets
        result.device(device_name, [drain, gate, source, body], device.model,
                      w=device.parameters["w"], l=device.parameters["l"], m=len(members))
    return result


def finger_row(name: str, model: str, width_um: float, length_um: float, fingers: list[Finger],
               ports: list[str] | None = None) -> Cell:
    """A row of single-finger devices of one size inside the model's tap ring.

    The ends must be dummies. Every net runs on a met3 track across the whole
    cell, and the ring's supply also on its own track.
    """
    tech.cell_name(name)
    if model not in MODELS:
        raise ValueError(f"model must be one of {', '.join(MODELS)}, not {model!r}")
    maker, kind = MODELS[model]
    spec = maker(width_um, length_um)
    smallest, rules = smallest_width_nm()
    if tech.nm(width_um) < smallest:
        raise ValueError(f"{model} width {width_um} um is below {smallest / 1000:g} um ({rules})")
    if len(fingers) < 3 or not fingers[0].dummy or not fingers[-1].dummy:
        raise ValueError("a row needs a dummy at each end and at least one device between them")
    supply = kind.net
    active = [finger for finger in fingers if not finger.dummy]
    nets = [finger.gate for finger in active] + [finger.drain for finger in active]
    nets += [finger.source for finger in active]
    ports = list(dict.fromkeys(nets + [supply])) if ports is None else list(ports)
    if sorted(ports) != sorted(set(nets + [supply])):
        raise ValueError(f"ports {ports} are not the row's nets {sorted(set(nets + [supply]))}")

    layout, cell, draw = new_cell(name)
    device = devices.load(layout, spec)
    terminals = place(draw, device, len(fingers))
    routes = plan(fingers, terminals, supply)
    plates = cover_dummies(draw, fingers, terminals)
    route_strips(draw, fingers, terminals, routes)
    route_gates(draw, fingers, terminals, routes)
    widen_pads(draw, fingers, terminals, routes)
    ring_facts = ring(draw, kind, routes)
    tie_dummies(draw, plates, terminals, ring_facts["inner"])
    tracks = draw_tracks(draw, routes, ring_facts, supply)
    label(draw, tracks)

    box = cell.bbox()
    facts = {
        "pins": {net: ("met3", track) for net, track in tracks.items()},
        "fingers": [(finger, spot.diff) for finger, spot in zip(fingers, terminals)],
        "buses": routes.buses,
        "size_nm": (box.width(), box.height()),
        "ring": ring_facts,
        "device": spec.name,
    }
    return Cell(layout, cell, netlist(name, ports, fingers, spec, supply), facts)


def matched_pair(name: str, model: str, width_um: float, length_um: float, fingers: int,
                 a: tuple[str, str, str, str], b: tuple[str, str, str, str]) -> Cell:
    """Two devices drawn common-centroid in one row, a dummy at each end.

    a and b are (device, drain, gate, source). The dummies' terminals are all
    on the ring's supply.
    """
    order = common_centroid(fingers)
    supply = MODELS[model][1].net if model in MODELS else ""
    dummy = Finger("", supply, supply, supply)
    row = [dummy] + [Finger(*(a if role == "A" else b)) for role in order] + [dummy]
    return finger_row(name, model, width_um, length_um, row)


def input_pair(fingers: int = INPUT_PAIR[0], width_um: float = INPUT_PAIR[1],
               length_um: float = LENGTH_UM, name: str = "input_pair") -> Cell:
    """M1 and M2 of the comparator: INP and INN steer the tail current into DP and DN."""
    return matched_pair(name, "nfet", width_um, length_um, fingers,
                        ("M1", "DP", "INP", "TAIL"), ("M2", "DN", "INN", "TAIL"))


def latch_pair(fingers: int = LATCH_PAIR[0], width_um: float = LATCH_PAIR[1],
               length_um: float = LENGTH_UM, name: str = "latch_pair") -> Cell:
    """M3 and M4 of the comparator, the cross-coupled nfets on DP and DN."""
    return matched_pair(name, "nfet", width_um, length_um, fingers,
                        ("M3", "OUTN", "OUTP", "DP"), ("M4", "OUTP", "OUTN", "DN"))


def latch_pair_p(fingers: int = LATCH_PAIR_P[0], width_um: float = LATCH_PAIR_P[1],
                 length_um: float = LENGTH_UM, name: str = "latch_pair_p") -> Cell:
    """M5 and M6 of the comparator, the cross-coupled pfets from VDD."""
    return matched_pair(name, "pfet", width_um, length_um, fingers,
                        ("M5", "OUTN", "OUTP", "VDD"), ("M6", "OUTP", "OUTN", "VDD"))
