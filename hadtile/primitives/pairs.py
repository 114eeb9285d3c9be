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
LATCH_PAIR = (2, 2.0)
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

    def strips(self, finger: Finger) -> tuple[db.Box, db.Box]:
        """The strips that leave upward and downward; a flipped finger is the mirror image of one that is not."""
        return (self.left, self.right) if finger.flipped else (self.right, self.left)


@dataclass(frozen=True)
class Bus:
    net: str
    side: str  # "up" above the row, lifted at the left dummy, or "down" below it, at the right one
    box: db.Box  # met1
    column: int


@dataclass(frozen=True)
class Track:
    """A met3 track across the cell: above the row, below it, or over the middle of the fingers."""

    net: str
    side: str
    bottom: int
    top: int


@dataclass(frozen=True)
class Plan:
    tracks: tuple[Track, ...]
    buses: tuple[Bus, ...]

    def bus(self, finger: Finger, gates: list[str]) -> Bus:
        side = _gate_side(finger, gates)
        for bus in self.buses:
            if (bus.net, bus.side) == (finger.gate, side):
                return bus
        raise RuntimeError(f"no bus of {finger.gate} {side}")

    def find(self, net: str, sides: tuple[str, ...]) -> Track:
        """The track of net on the first of sides that has one."""
        for side in sides:
            for track in self.tracks:
                if track.net == net and track.side == side:
                    return track
        raise RuntimeError(f"no track of {net} on {', '.join(sides)}")


def _spacing(name: str) -> int:
    return tech.nm(tech.rule(name))


LANDING = smallest_side_nm("met1", "met2")[0]  # met1 to met2 over a strip or a bus
VERTICAL = smallest_side_nm("met2", "met3")[0]  # met2 riser and its via2 landing
# A track holds a via2 from below and a via3 from above.
TRACK = max(VERTICAL, smallest_side_nm("met3", "met4")[0])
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
def place(draw: Drawing, device: db.Cell, count: int, extra_nm: int = 0) -> list[Terminals]:
    """Place count fingers side by side with their width along y, diffs difftap.3 (plus extra_nm) apart."""
    layout = draw.layout
    (diff,) = _boxes(layout, device, "diff", db.Trans())
    pitch = tech.snap_up(diff.width() + _spacing("difftap.3") + extra_nm)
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
    gates = list(dict.fromkeys(finger.gate for finger in fingers if not finger.dummy))
    for finger, spot in zip(fingers, terminals):
        if finger.dummy:
            continue
        for pad in [spot.bottom if routes.bus(finger, gates).side == "up" else spot.top]:
            width = tech.snap_up(-(-area // pad.height()))
            width += width % (2 * tech.GRID_NM)
            if width > pad.width():
                x = pad.center().x
                draw.box("met1", x - width // 2, pad.bottom, x + width // 2, pad.top)


def _gate_side(finger: Finger, gates: list[str]) -> str:
    """The side of a finger's gate bus.

    The first gate net's bus is above the row and the second's below. In a row
    of one gate net, flipped fingers take a bus below, so that a row drawn
    symmetric stays so.
    """
    if len(gates) == 2:
        return "up" if finger.gate == gates[0] else "down"
    return "down" if finger.flipped else "up"


def _gate_sides(active: list[Finger], gates: list[str]) -> list[tuple[str, str]]:
    return list(dict.fromkeys((finger.gate, _gate_side(finger, gates)) for finger in active))


# plan the tracks and gate buses
def plan(fingers: list[Finger], terminals: list[Terminals], supply: str) -> Plan:
    """Up nets above the row, down nets below it, gates on two met1 buses.

    Drains take the innermost tracks, which sit over the strips' ends, so that a
    drain's landing stacks straight onto its track. A net that is both up and
    down (a shared source) runs over the middle of the fingers instead. The
    first gate's track, when it has none yet, goes above, the second's below.
    The supply's own rails lie on the ring and are not planned here.
    """
    active = [finger for finger in fingers if not finger.dummy]
    gates = list(dict.fromkeys(finger.gate for finger in active))
    if len(gates) > 2:
        raise ValueError(f"a row has at most two gate nets, not {', '.join(gates)}")
    drains = {finger.drain for finger in active}
    up = sorted(dict.fromkeys(finger.up for finger in active), key=lambda net: net not in drains)
    down = sorted(dict.fromkeys(finger.down for finger in active), key=lambda net: net not in drains)
    middle = [net for net in up if net in down and net != supply]
    if len(middle) > 1:
        raise ValueError(f"nets {', '.join(middle)} would each run both above and below the row")
    up = [net for net in up if net not in middle]
    down = [net for net in down if net not in middle]
    sides = _gate_sides(active, gates)
    strips = set(up + down + middle)
    for net, side in sides:
        if net not in strips:
            (up if side == "up" else down).append(net)

    diff = terminals[0].diff
    tracks = []
    inner = TRACK_SPACE // 2
    if middle:
        centre = diff.center().y // tech.GRID_NM * tech.GRID_NM
        track = Track(middle[0], "middle", centre - TRACK // 2, centre - TRACK // 2 + TRACK)
        clear = diff.top - LANDING - track.top
        if clear < _spacing("m2.2"):
            least = 2 * (LANDING + _spacing("m2.2")) + TRACK
            raise ValueError(f"a shared source over the middle needs fingers of at least {least / 1000:g} um")
        tracks.append(track)
        inner = track.top + TRACK_SPACE

    pitch = TRACK + TRACK_SPACE
    first = max(diff.top - TRACK, inner)
    tracks += [Track(net, "up", first + index * pitch, first + index * pitch + TRACK) for index, net in enumerate(up)]
    first = min(diff.bottom + TRACK, -inner + 2 * diff.center().y)
    tracks += [Track(net, "down", first - index * pitch - TRACK, first - index * pitch)
               for index, net in enumerate(down)]

    # gate buses above the row lift at the left dummy, those below at the right one
    gap = _spacing("m1.2")
    buses = []
    for net, side in sides:
        users = [spot for spot, finger in zip(terminals, fingers)
                 if not finger.dummy and (finger.gate, _gate_side(finger, gates)) == (net, side)]
        if side == "up":
            pad = users[0].top
            column = terminals[0].diff.center().x
            box = db.Box(column - VERTICAL // 2, pad.top + gap,
                         max(spot.top.right for spot in users), pad.top + gap + LANDING)
        else:
            pad = users[0].bottom
            column = terminals[-1].diff.center().x
            box = db.Box(min(spot.bottom.left for spot in users), pad.bottom - gap - LANDING,
                         column + VERTICAL // 2, pad.bottom - gap)
        buses.append(Bus(net, side, box, column))
    return Plan(tuple(tracks), tuple(buses))


def _via(draw: Drawing, box: db.Box, layer: str) -> None:
    """Cuts of one via layer in box, inside its enclosures."""
    (via,) = [via for via in VIAS if via.layer == layer]
    inside = box.enlarged(-via.enclosure_nm(), -via.enclosure_nm())
    draw.cuts(layer, inside, via.size_nm(), via.space_nm())


def _rise(draw: Drawing, x: int, start: db.Box, track: Track) -> None:
    """A met2 riser at x from a landing to its track, with via2 on the track.

    A via2 stack of its own would fail m3.6, so only the cuts are drawn and the
    track's met3 covers them.
    """
    left, right = x - VERTICAL // 2, x + VERTICAL // 2
    draw.box("met2", left, min(start.bottom, track.bottom), right, max(start.top, track.top))
    _via(draw, db.Box(left, track.bottom, right, track.top), "via2")


# route drains and sources
def route_strips(draw: Drawing, fingers: list[Finger], terminals: list[Terminals], routes: Plan,
                 spread_nm: int = 0) -> None:
    """Land each active finger's upper strip end on its up net and the lower end on its down net.

    spread_nm moves each landing and its riser away from the finger's other
    strip, for fingers too narrow to stack the two landings apart in y.
    """
    for finger, spot in zip(fingers, terminals):
        if finger.dummy:
            continue
        upper, lower = spot.strips(finger)
        # A finger with both ends on the middle track (a dummy of a shorted
        # device) lands once across both strips, because two landings side by
        # side would stand closer than m1.2.
        if finger.up == finger.down and routes.find(finger.up, ("up", "middle")).side == "middle":
            track = routes.find(finger.up, ("middle",))
            xs = (upper.center().x, lower.center().x)
            landing = db.Box(min(xs) - VERTICAL // 2, track.bottom, max(xs) + VERTICAL // 2, track.top)
            draw_stack(draw, landing, "met1", "met2", name=f"{finger.up} landing")
            _via(draw, landing, "via2")
            continue
        outward = spread_nm if upper.center().x > lower.center().x else -spread_nm
        for strip, net, side, shift in ((upper, finger.up, "up", outward), (lower, finger.down, "down", -outward)):
            x = strip.center().x + shift
            track = routes.find(net, (side, "middle"))
            if track.side == "middle":
                landing = db.Box(x - VERTICAL // 2, track.bottom, x + VERTICAL // 2, track.top)
            elif side == "up":
                landing = db.Box(x - VERTICAL // 2, strip.top - LANDING, x + VERTICAL // 2, strip.top)
            else:
                landing = db.Box(x - VERTICAL // 2, strip.bottom, x + VERTICAL // 2, strip.bottom + LANDING)
            draw_stack(draw, landing, "met1", "met2", name=f"{net} landing")
            _rise(draw, x, landing, track)


# route the gates
def route_gates(draw: Drawing, fingers: list[Finger], terminals: list[Terminals], routes: Plan) -> None:
    """Stub each gate pad to its bus, and lift each bus to its track at an end column."""
    gates = list(dict.fromkeys(finger.gate for finger in fingers if not finger.dummy))
    for bus in routes.buses:
        draw.box("met1", bus.box.left, bus.box.bottom, bus.box.right, bus.box.top)
        for finger, spot in zip(fingers, terminals):
            if finger.dummy or routes.bus(finger, gates) != bus:
                continue
            if bus.side == "up":
                draw.box("met1", spot.top.left, spot.top.top, spot.top.right, bus.box.bottom)
            else:
                draw.box("met1", spot.bottom.left, bus.box.top, spot.bottom.right, spot.bottom.bottom)
        landing = db.Box(bus.column - VERTICAL // 2, bus.box.bottom, bus.column + VERTICAL // 2, bus.box.top)
        draw_stack(draw, landing, "met1", "met2", name=f"{bus.net} bus landing")
        if bus.side == "up":
            _rise(draw, bus.column, landing, routes.find(bus.net, ("up", "middle", "down")))
            continue
        # A lower bus also joins its net's tracks above the row, so that a gate
        # net with a track on each side is one net inside the cell.
        for track in routes.tracks:
            if track.net == bus.net:
                _rise(draw, bus.column, landing, track)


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


# find the ring's inner box
def ring_inner(draw: Drawing, routes: Plan) -> db.Box:
    """The box that keeps every diff, poly and met1 of the row at its spacing from a tap and spans every track."""
    grown = _region(draw, "diff").sized(_spacing("difftap.3"))
    grown += _region(draw, "poly").sized(_spacing("poly.5"))
    grown += _region(draw, "met1").sized(_spacing("m1.2"))
    # Magic keeps a poly contact licon.9 + psd.5a from a tap, which is more
    # than licon.14 and decides where a row has no bus on one side.
    contact = max(_spacing("licon.14"), _spacing("licon.9") + _spacing("psd.5a"))
    grown += _region(draw, "licon").interacting(_region(draw, "poly")).sized(contact)
    inner = grown.bbox()
    for track in routes.tracks:
        inner += db.Box(inner.left, track.bottom - TRACK_SPACE, inner.right, track.top + TRACK_SPACE)
    return db.Box(-tech.snap_up(-inner.left), -tech.snap_up(-inner.bottom),
                  tech.snap_up(inner.right), tech.snap_up(inner.top))


# draw the tap ring
def ring(draw: Drawing, kind: rings.RingKind, routes: Plan) -> dict:
    facts = rings.draw_ring(draw, kind, ring_inner(draw, routes))
    facts["edge"] = draw.cell.bbox()
    return facts


def shared_ring(draw: Drawing, routes: Plan) -> dict:
    """The facts of a row that stands inside a ring drawn around it by its parent, which holds its taps."""
    inner = ring_inner(draw, routes)
    return {"width_nm": 0, "inner": inner, "outer": inner, "edge": inner, "cuts": {}}


# draw the tracks and the supply rails
def draw_tracks(draw: Drawing, routes: Plan, ring_facts: dict, supply: str) -> list[tuple[str, db.Box]]:
    """Run every track across the cell, and a supply rail over the ring's top and bottom bands.

    A supply track inside the ring is tied to both side bands. A row without
    a ring of its own (width 0) gets its tracks across the inner box only.
    """
    edge, inner, outer = ring_facts["edge"], ring_facts["inner"], ring_facts["outer"]
    drawn = []
    for track in routes.tracks:
        drawn.append((track.net, draw.box("met3", edge.left, track.bottom, edge.right, track.top)))
        if track.net != supply or not ring_facts["width_nm"]:
            continue
        for side in (db.Box(outer.left, track.bottom, inner.left, track.top),
                     db.Box(inner.right, track.bottom, outer.right, track.top)):
            draw.box("met2", side.left, side.bottom, side.right, side.top)
            _via(draw, side, "via")
            _via(draw, side, "via2")

    if not ring_facts["width_nm"]:
        return drawn

    # rails centred on the bands, with vias along them
    margin = (ring_facts["width_nm"] - TRACK) // 2 // tech.GRID_NM * tech.GRID_NM
    for bottom in (inner.top + margin, outer.bottom + margin):
        band = db.Box(outer.left, bottom, outer.right, bottom + TRACK)
        draw.box("met2", band.left, band.bottom, band.right, band.top)
        _via(draw, band, "via")
        _via(draw, band, "via2")
        drawn.append((supply, draw.box("met3", edge.left, band.bottom, edge.right, band.top)))
    return drawn


# label the ports
def label(draw: Drawing, tracks: list[tuple[str, db.Box]]) -> dict[str, tuple[str, db.Box]]:
    """Label each net once, on its lowest track."""
    pins = {}
    for net, box in sorted(tracks, key=lambda item: item[1].bottom):
        if net not in pins:
            pins[net] = ("met3", box)
            draw.label("met3", net, box.center().x, box.center().y)
    return pins


# write the netlist
def netlist(name: str, ports: list[str], fingers: list[Finger], device: devices.Device, body: str) -> Netlist:
    """One line for each device, its fingers as m."""
    result = Netlist(name, ports)
    grouped: dict[str, list[Finger]] = {}
    for finger in fingers:
        if not finger.dummy:
            grouped.setdefault(finger.device, []).append(finger)
    for device_name, members in grouped.items():
        # a finger with drain and source exchanged is the same device
        drain, gate, source = members[0].drain, members[0].gate, members[0].source
        for finger in members:
            if (finger.drain, finger.gate, finger.source) not in ((drain, gate, source), (source, gate, drain)):
                raise ValueError(f"fingers of {device_name} are not all on the same nets")
        result.device(device_name, [drain, gate, source, body], device.model,
                      w=device.parameters["w"], l=device.parameters["l"], m=len(members))
    return result


def finger_row(name: str, model: str, width_um: float, length_um: float, fingers: list[Finger],
               ports: list[str] | None = None) -> Cell:
    """A row of single-finger devices of one size inside the model's tap ring.

    The ends must be dummies. Every net runs on a met3 track across the whole
    cell, and the supply also on rails over the ring's top and bottom bands.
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
    pins = label(draw, tracks)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "tracks": tracks,
        "fingers": [(finger, spot.diff) for finger, spot in zip(fingers, terminals)],
        "buses": routes.buses,
        "size_nm": (box.width(), box.height()),
        "ring": ring_facts,
        "device": spec.name,
        "rings": [rings.declare(kind, ring_facts)],
    }
    return Cell(layout, cell, netlist(name, ports, fingers, spec, supply), facts)


def matched_pair(name: str, model: str, width_um: float, length_um: float, fingers: int,
                 a: tuple[str, str, str, str], b: tuple[str, str, str, str]) -> Cell:
    """Two devices drawn common-centroid in one row, a dummy at each end.

    a and b are (device, drain, gate, source). The dummies' terminals are all
    on the ring's supply. The row is drawn mirror-symmetric about its
    horizontal axis with A and B exchanged: A's drain and gate bus above, B's
    below, and a shared source over the middle.
    """
    order = common_centroid(fingers)
    supply = MODELS[model][1].net if model in MODELS else ""
    dummy = Finger("", supply, supply, supply)
    # B is flipped, so that its drain runs below the row as A's runs above it
    row = [dummy] + [Finger(*a) if role == "A" else Finger(*b, flipped=True) for role in order] + [dummy]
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
