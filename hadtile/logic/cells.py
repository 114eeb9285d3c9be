"""SAR logic cells"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell
from hadtile.logic import row
from hadtile.logic.row import Finger, Row

PORTS = {
    "inverter_x1": ["A", "Y", "VDD", "VSS"],
    "inverter_x2": ["A", "Y", "VDD", "VSS"],
    "nand2": ["A", "B", "Y", "VDD", "VSS"],
    "nor2": ["A", "B", "Y", "VDD", "VSS"],
    "flip_flop": ["D", "CLK", "R", "Q", "VDD", "VSS"],
    "delay_cell": ["A", "Y", "VDD", "VSS"],
    "plate_driver": ["A", "Y", "VREF", "VSS"],
}


@dataclass(frozen=True)
class Size:
    model: str
    width_um: float
    length_um: float


# Device sizes (um) and terminals (drain, gate, source), as in xschem/CELL.sch.
# The body is VSS for an nfet and the cell's supply for a pfet.
SIZES = {
    "inverter_x1": {"MN": Size("nfet", 0.42, 0.15), "MP": Size("pfet", 0.84, 0.15)},
    "inverter_x2": {"MN": Size("nfet", 0.84, 0.15), "MP": Size("pfet", 1.68, 0.15)},
    "nand2": {"MN1": Size("nfet", 0.84, 0.15), "MN2": Size("nfet", 0.84, 0.15),
              "MP1": Size("pfet", 0.84, 0.15), "MP2": Size("pfet", 0.84, 0.15)},
    "nor2": {"MN1": Size("nfet", 0.42, 0.15), "MN2": Size("nfet", 0.42, 0.15),
             "MP1": Size("pfet", 1.68, 0.15), "MP2": Size("pfet", 1.68, 0.15)},
    "delay_cell": {"MN1": Size("nfet", 0.42, 1.0), "MP1": Size("pfet", 1.26, 1.0),
                   "MN2": Size("nfet", 0.42, 0.15), "MP2": Size("pfet", 0.84, 0.15)},
    "plate_driver": {"MN": Size("nfet", 0.42, 0.15), "MP": Size("pfet", 1.26, 0.15)},
    "flip_flop": {
        "M1": Size("pfet", 0.84, 0.15), "M2": Size("pfet", 0.84, 0.15), "M3": Size("nfet", 0.42, 0.15),
        "M4": Size("nfet", 0.42, 0.15), "M5": Size("pfet", 0.42, 0.15), "M6": Size("pfet", 0.84, 0.15),
        "M7": Size("nfet", 0.42, 0.15), "M8": Size("nfet", 0.42, 0.15), "M9": Size("pfet", 0.84, 0.15),
        "M10": Size("nfet", 0.42, 0.15), "M11": Size("nfet", 0.42, 0.15), "M12": Size("nfet", 0.42, 0.15),
        "M13": Size("pfet", 0.84, 0.15), "M14": Size("nfet", 0.42, 1.0), "M15": Size("nfet", 0.42, 0.15),
        "M16": Size("pfet", 0.84, 0.15), "M17": Size("nfet", 0.42, 0.15), "M18": Size("pfet", 0.84, 0.15),
    },
}
NETS = {
    "inverter_x1": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "inverter_x2": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "nand2": {"MN1": ("Y", "A", "X"), "MN2": ("X", "B", "VSS"), "MP1": ("Y", "A", "VDD"), "MP2": ("Y", "B", "VDD")},
    "nor2": {"MN1": ("Y", "A", "VSS"), "MN2": ("Y", "B", "VSS"), "MP1": ("X", "A", "VDD"), "MP2": ("Y", "B", "X")},
    "delay_cell": {"MN1": ("MID", "A", "VSS"), "MP1": ("MID", "A", "VDD"),
                   "MN2": ("Y", "MID", "VSS"), "MP2": ("Y", "MID", "VDD")},
    "plate_driver": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VREF")},
    "flip_flop": {
        "M1": ("X1", "D", "VDD"), "M2": ("S1", "CLK", "X1"), "M3": ("S1", "D", "X2"), "M4": ("X2", "RB", "VSS"),
        "M5": ("S1", "RB", "VDD"), "M6": ("S2", "CLK", "VDD"), "M7": ("S2", "S1", "X3"), "M8": ("X3", "CLK", "VSS"),
        "M9": ("QB", "S2", "VDD"), "M10": ("QB", "CLK", "X4"), "M11": ("X4", "S2", "X5"),
        "M12": ("X5", "RB", "VSS"), "M13": ("QB", "RB", "VDD"), "M14": ("QB", "Q", "VSS"),
        "M15": ("Q", "QB", "VSS"), "M16": ("Q", "QB", "VDD"), "M17": ("RB", "R", "VSS"), "M18": ("RB", "R", "VDD"),
    },
}


def fingers(cell: str, device: str, first: str) -> list[Finger]:
    """A device's fingers, alternating so that neighbours share a contact; the first has net first on its left."""
    size = SIZES[cell][device]
    drain, gate, source = NETS[cell][device]
    if first not in (drain, source):
        raise ValueError(f"{device} of {cell} has no terminal on {first}")
    other = source if first == drain else drain
    count, width = row.split(size.width_um)
    result = []
    for index in range(count):
        left, right = (first, other) if index % 2 == 0 else (other, first)
        result.append(Finger(device, size.model, width, tech.nm(size.length_um), left, gate, right))
    return result


def _strips(chain: list[row.Placed], net: str) -> list[db.Box]:
    """The distinct strips of a chain on net, from the left."""
    found = {}
    for placed in chain:
        for side in ("left", "right"):
            if getattr(placed.finger, side) == net:
                strip = placed.strip(side)
                found[strip.center().x] = strip
    return [found[x] for x in sorted(found)]


def _centre(row_name: str) -> int:
    """Height of a gate contact's centre in the n or p row of the band."""
    return row.HEADS[row_name] + row.CONTACT // 2


def _pad(x: int, row_name: str) -> db.Box:
    """A met1 pin over a gate contact, wide enough for a via1."""
    y = _centre(row_name)
    return db.Box(x - row.PAD // 2, y - row.PAD_HEIGHT // 2, x + row.PAD // 2, y + row.PAD_HEIGHT // 2)


# tie the supplies
def _tie_supplies(built: Row, placed: list[row.Placed], supply: str) -> None:
    for finger in placed:
        for side in ("left", "right"):
            if getattr(finger.finger, side) in ("VSS", supply):
                built.tie(finger, side)


def _declare(built: Row, cell: str) -> None:
    for device, size in SIZES[cell].items():
        drain, gate, source = NETS[cell][device]
        built.device(device, size.model, drain, gate, source, tech.nm(size.width_um), tech.nm(size.length_um))


# draw an inverter on VDD or VREF
def _inverter(cell: str, supply: str = "VDD") -> Cell:
    built = Row(cell, PORTS[cell], supply)
    left = row.EDGE_MARGIN
    pull_down = built.chain(fingers(cell, "MN", "VSS"), left)
    pull_up = built.chain(fingers(cell, "MP", supply), left)
    if pull_up[0].x != pull_down[0].x:
        raise RuntimeError(f"{cell}: the first gates of the two chains do not line up")

    _tie_supplies(built, pull_down + pull_up, supply)

    # join the gates on a poly bar with A's contact left of the first gate
    gates = pull_down + pull_up
    bottom = row.HEADS["n"] - 80
    top = row.HEADS["n"] + row.CONTACT + 80
    first = pull_down[0]
    contact_x = first.x - 200
    built.head(contact_x, "n", reach=(contact_x - 135, max(placed.poly.right for placed in gates)), metal=True)
    for placed in gates:
        built.gate(placed, top if not placed.top else bottom)
    built.pin("A", "met1", _pad(contact_x, "n"))

    # join Y with li up from the first nfet strip on Y
    for chain in (pull_down, pull_up):
        strips = _strips(chain, "Y")
        if len(strips) > 1:
            contacts = [built.mcon(strip.center().x, chain[0].diff.center().y) for strip in strips]
            built.box("met1", contacts[0].left, contacts[0].bottom, contacts[-1].right, contacts[-1].top)
    low = pull_down[0].strip("right")
    high = _strips(pull_up, "Y")[0]
    if high.center().x != low.center().x:
        raise RuntimeError(f"{cell}: the Y strips do not line up")
    built.box("li", low.left, low.top, low.right, high.bottom)
    y = row.HEADS["n"] + row.CONTACT // 2
    built.cut("mcon", low.center().x, y)
    built.pin("Y", "met1", _pad(low.center().x, "n"))

    _declare(built, cell)
    if supply == "VDD":
        return built.finish()
    return _own_well(built, pull_up)


def _own_well(built: Row, pull_up: list[row.Placed]) -> Cell:
    """Finish a cell whose pfets sit in an n-well of their own, nwell.2a from both edges."""
    grow = 180  # difftap.8
    left = min(placed.diff.left for placed in pull_up) - grow
    right = max(placed.diff.right for placed in pull_up) + grow
    shift = row.NWELL_SPACE - left
    built.cell.transform(db.Trans(shift, 0))
    for placed in built.placed:
        placed.x += shift
        placed.diff = placed.diff.moved(shift, 0)
        placed.poly = placed.poly.moved(shift, 0)
        placed.strips = tuple(strip.moved(shift, 0) for strip in placed.strips)
    built.pins = {net: (layer, box.moved(shift, 0)) for net, (layer, box) in built.pins.items()}
    width = right + shift + row.NWELL_SPACE
    return built.finish(width=width, well=(left + shift, right + shift))


def inverter_x1(name: str = "inverter_x1") -> Cell:
    """Y = not A at the smallest drive."""
    return _renamed(_inverter("inverter_x1"), name)


def inverter_x2(name: str = "inverter_x2") -> Cell:
    """Y = not A at twice the widths of inverter_x1."""
    return _renamed(_inverter("inverter_x2"), name)


def plate_driver(name: str = "plate_driver") -> Cell:
    """Y = not A, pulled up to VREF: a bottom-plate driver of the DAC."""
    return _renamed(_inverter("plate_driver", "VREF"), name)


def _renamed(cell: Cell, name: str) -> Cell:
    tech.cell_name(name)
    if name != cell.name:
        cell.cell.name = name
        cell.netlist.name = name
    return cell


# draw a NAND of series nfets and parallel pfets
def nand2(name: str = "nand2") -> Cell:
    """Y = not (A and B)."""
    cell = "nand2"
    _one_finger(cell)
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    pull_down = built.chain([fingers(cell, "MN2", "VSS")[0], fingers(cell, "MN1", "X")[0]], left)
    pull_up = built.chain([fingers(cell, "MP2", "VDD")[0], fingers(cell, "MP1", "Y")[0]], left)
    _tie_supplies(built, pull_down + pull_up, "VDD")
    b_gate, a_gate = pull_down[0].x, pull_down[1].x

    # run the gates straight, B's contact left in the n row and A's right in the p row
    for low, high in zip(pull_down, pull_up):
        built.box("poly", low.poly.left, low.poly.top, low.poly.right, high.poly.bottom)
    built.head(b_gate - 200, "n", reach=(b_gate - 335, pull_down[0].poly.right), metal=True)
    built.pin("B", "met1", _pad(b_gate - 200, "n"))
    built.head(a_gate + 200, "p", reach=(pull_up[1].poly.left, a_gate + 335), metal=True)
    built.pin("A", "met1", _pad(a_gate + 200, "p"))

    # route Y up the right, below A and up to the pfet strip
    low = pull_down[1].strip("right")
    high = pull_up[0].strip("right")
    built.strip_contact(pull_down[1], "right")
    built.strip_contact(pull_up[0], "right")
    width = row.MCON_PAD[0]
    jog = db.Box(high.center().x - width // 2, _centre("n") - 145, low.center().x + width // 2, _centre("n") + 145)
    built.vline("met1", low.center().x, pull_down[1].diff.center().y, jog.top, width)
    built.vline("met1", high.center().x, jog.bottom, pull_up[0].diff.center().y, width)
    built.pin("Y", "met1", jog)

    _declare(built, cell)
    return _renamed(built.finish(), name)


# draw a NOR of parallel nfets and series pfets
def nor2(name: str = "nor2") -> Cell:
    """Y = not (A or B)."""
    cell = "nor2"
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    a_fingers, b_fingers = fingers(cell, "MP1", "VDD"), fingers(cell, "MP2", "X")
    if len(a_fingers) != 2 or len(b_fingers) != 2 or len(fingers(cell, "MN1", "VSS")) != 1:
        raise ValueError("nor2 draws MP1 and MP2 in two fingers each and the nfets in one")
    pull_up = built.chain([a_fingers[0], b_fingers[0], b_fingers[1], a_fingers[1]], left)
    pull_down = built.chain([fingers(cell, "MN1", "VSS")[0], fingers(cell, "MN2", "Y")[0]], left)
    _tie_supplies(built, pull_down + pull_up, "VDD")
    gates = [placed.x for placed in pull_up]

    # join A's gates with a li bar in the n row
    built.box("poly", pull_down[0].poly.left, pull_down[0].poly.top, pull_down[0].poly.right, pull_up[0].poly.bottom)
    built.gate(pull_up[3], row.HEADS["n"] - 80)
    built.head(gates[0], "n")
    a_pad = built.head(gates[3], "n", metal=True)
    built.box("li", gates[0] - row.LI_PAD // 2, a_pad.bottom, a_pad.right, a_pad.top)
    built.pin("A", "met1", _pad(gates[3], "n"))

    # join B's gates with a poly bar in the p row
    built.box("poly", pull_down[1].poly.left, pull_down[1].poly.top, pull_down[1].poly.right, pull_up[1].poly.bottom)
    built.gate(pull_up[2], row.HEADS["p"])
    middle = (gates[1] + gates[2]) // 2
    built.head(middle, "p", reach=(pull_up[1].poly.left, pull_up[2].poly.right), metal=True)
    built.pin("B", "met1", _pad(middle, "p"))

    # join X over the pfets
    width = row.MCON_PAD[0]
    top = pull_up[0].diff.top - 190
    first = built.mcon(pull_up[0].strip("right").center().x, top)
    last = built.mcon(pull_up[3].strip("left").center().x, top)
    built.box("met1", first.left, first.bottom, last.right, last.top)

    # route Y from the middle pfet strip above B
    high = pull_up[1].strip("right")
    low = pull_down[0].strip("right")
    jog_y = _pad(middle, "p").top + 140 + 145
    built.mcon(high.center().x, jog_y)
    built.strip_contact(pull_down[0], "right")
    jog = db.Box(low.center().x - width // 2, jog_y - 145, high.center().x + width // 2, jog_y + 145)
    built.vline("met1", low.center().x, pull_down[0].diff.center().y, jog.top, width)
    built.pin("Y", "met1", jog)

    _declare(built, cell)
    return _renamed(built.finish(), name)


def _one_finger(cell: str) -> None:
    for device, size in SIZES[cell].items():
        if row.split(size.width_um)[0] != 1:
            raise ValueError(f"{cell} draws {device} in one finger of at most {row.FINGER_MAX / 1000:g} um")


# draw two inverters, the first of long devices
def delay_cell(name: str = "delay_cell") -> Cell:
    """Y = A, delayed by a first inverter of long devices."""
    cell = "delay_cell"
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    long_up = fingers(cell, "MP1", "VDD")
    if len(long_up) != 2 or len(fingers(cell, "MN1", "MID")) != 1 or len(fingers(cell, "MP2", "Y")) != 1:
        raise ValueError("delay_cell draws MP1 in two fingers and every other device in one")
    pull_down = built.chain([fingers(cell, "MN2", "Y")[0], fingers(cell, "MN1", "VSS")[0]], left)
    output_up = built.chain(fingers(cell, "MP2", "Y"), left)
    long_up = built.chain(long_up, output_up[0].diff.right + 270)
    _tie_supplies(built, pull_down + output_up + long_up, "VDD")

    # run MID straight through the output gates
    mid_gate = pull_down[0]
    built.box("poly", mid_gate.poly.left, mid_gate.poly.top, mid_gate.poly.right, output_up[0].poly.bottom)
    built.head(mid_gate.x + 200, "n", reach=(mid_gate.poly.left, mid_gate.x + 335), metal=True)

    # join A's long gates
    # The long nfet and the first long pfet overlap in x, so one poly column
    # joins them, and a bar in the p row joins the two pfets.
    bar_bottom = row.HEADS["p"] - 80
    for placed in long_up:
        built.gate(placed, bar_bottom)
    contact_x = long_up[1].x + 185
    built.head(contact_x, "p", reach=(long_up[0].poly.left, long_up[1].poly.right), metal=True)
    long_down = pull_down[1]
    column = (max(long_down.poly.left, long_up[0].poly.left), min(long_down.poly.right, long_up[0].poly.right))
    if column[1] - column[0] < 150:
        raise RuntimeError("delay_cell: the long gates overlap too little for a poly column")
    built.box("poly", column[0], long_down.poly.top, column[1], bar_bottom)
    built.pin("A", "met1", _pad(contact_x, "p"))

    # join Y with li
    low, high = pull_down[0].strip("left"), output_up[0].strip("left")
    built.box("li", low.left, low.top, low.right, high.bottom)
    built.cut("mcon", low.center().x, _centre("n"))
    built.pin("Y", "met1", _pad(low.center().x, "n"))

    # route MID to both long strips
    width = row.MCON_PAD[0]
    down = pull_down[1].strip("right")
    up = long_up[0].strip("right")
    built.strip_contact(pull_down[1], "right")
    built.strip_contact(long_up[0], "right")
    bar = built.box("met1", mid_gate.x + 200 - width // 2, _centre("n") - 145, up.center().x + width // 2,
                    _centre("n") + 145)
    built.vline("met1", down.center().x, pull_down[1].diff.center().y, bar.top, width)
    built.vline("met1", up.center().x, bar.bottom, long_up[0].diff.center().y + 145, width)

    _declare(built, cell)
    return _renamed(built.finish(), name)


# flip-flop stages from its first gate (nm)
FLOP_COLUMNS = {"reset": 0, "stage1": 1000, "stage3": 3880, "output": 7050}
LI_TRACK = (1295, 1465)  # li under the n row, li.3 above the 0.42 um nfets' strips
RB_TRACK = 1380  # met2 under every gate contact
CLK_TRACK = 2950  # met2 over every gate contact


def _via_stack(built: Row, x: int, y: int) -> None:
    """A via1 at (x, y) with a met2 pad; the met1 pad under it is the caller's."""
    built.via1(x, y)
    built.box("met2", x - 160, y - 160, x + 160, y + 160)


# draw the flip-flop
def flip_flop(name: str = "flip_flop") -> Cell:
    """A true single-phase clocked flip-flop: Q takes D on the rising edge of CLK, and R high clears Q at once."""
    cell = "flip_flop"
    _one_finger(cell)
    built = Row(cell, PORTS[cell])

    def one(device: str, left: str) -> Finger:
        return fingers(cell, device, left)[0]

    gate = row.EDGE_MARGIN + 365
    reset, stage1 = gate + FLOP_COLUMNS["reset"], gate + FLOP_COLUMNS["stage1"]
    stage3, output = gate + FLOP_COLUMNS["stage3"], gate + FLOP_COLUMNS["output"]

    # place the chains
    half = 365  # diffusion edge to gate centre of a 0.15 um finger
    inverter_n = built.chain([one("M17", "VSS")], reset - half)
    inverter_p = built.chain([one("M18", "VDD")], reset - half)
    first_n = built.chain([one("M4", "VSS"), one("M3", "X2")], stage1 - half)
    reset_p = built.chain([one("M5", "VDD")], stage1 - half)
    first_p = built.chain([one("M1", "VDD"), one("M2", "X1")], stage1 + 1000 - half)
    second_n = built.chain([one("M8", "VSS"), one("M7", "X3")], stage1 + 1440 - half)
    third_n = built.chain([one("M10", "QB"), one("M11", "X4"), one("M12", "X5"), one("M14", "VSS")], stage3 - half)
    third_p = built.chain([one("M6", "S2"), one("M9", "VDD")], stage3 - half)
    hold_p = built.chain([one("M13", "VDD")], stage3 + 2170 - half)
    output_n = built.chain([one("M15", "VSS")], output - half)
    output_p = built.chain([one("M16", "VDD")], output - half)
    placed = (inverter_n + inverter_p + first_n + reset_p + first_p + second_n + third_n + third_p + hold_p
              + output_n + output_p)
    _tie_supplies(built, placed, "VDD")
    keeper = third_n[3]
    if keeper.x != stage3 + 1745:
        raise RuntimeError(f"flip_flop: M14 stands at {keeper.x}, not {stage3 + 1745}")

    # run the shared gates straight
    for low, high in ((inverter_n[0], inverter_p[0]), (first_n[0], reset_p[0]), (second_n[0], first_p[1]),
                      (third_n[0], third_p[0]), (third_n[1], third_p[1]), (output_n[0], output_p[0])):
        if low.x != high.x:
            raise RuntimeError(f"flip_flop: {low.finger.device} and {high.finger.device} do not line up")
        built.box("poly", low.poly.left, low.poly.top, low.poly.right, high.poly.bottom)

    # place the n row contacts
    built.head(reset - 200, "n", reach=(reset - 335, inverter_n[0].poly.right), metal=True)
    built.head(stage1, "n", metal=True)
    built.gate(second_n[1], row.HEADS["n"])
    s1_pad = built.head(second_n[1].x, "n")
    built.head(stage3 - 40, "n", metal=True)
    built.gate(third_n[2], row.HEADS["n"])
    built.head(third_n[2].x, "n", metal=True)
    built.box("poly", keeper.x - 135, keeper.poly.top, keeper.x + 135, row.HEADS["n"])
    built.head(keeper.x, "n", metal=True)
    qb_pad = built.head(output - 200, "n", reach=(output - 335, output_n[0].poly.right))

    # place the p row contacts, D's on a bar from M3 up and M1 down
    d_contact = stage1 + 990
    built.gate(first_n[1], row.HEADS["p"])
    built.gate(first_p[0], row.HEADS["p"])
    built.head(d_contact, "p", reach=(first_n[1].poly.left, first_p[0].poly.right), metal=True)
    built.head(stage1 + 1490, "p", metal=True)
    built.head(stage3 + 480, "p", metal=True)
    built.gate(hold_p[0], row.HEADS["p"])
    built.head(hold_p[0].x - 200, "p", reach=(hold_p[0].x - 335, hold_p[0].poly.right), metal=True)

    # label the pins
    built.pin("R", "met1", _pad(reset - 200, "n"))
    built.pin("D", "met1", _pad(d_contact, "p"))
    built.pin("CLK", "met1", _pad(stage1 + 1490, "p"))
    for x, row_name in ((stage1, "n"), (stage3 - 40, "n"), (third_n[2].x, "n"), (hold_p[0].x - 200, "p")):
        pad = _pad(x, row_name)
        built.box("met1", pad.left, pad.bottom, pad.right, pad.top)

    # route RB under the contacts
    # RB runs on met2 below every gate contact and CLK on met2 above them,
    # so that no drop of one crosses the other's track.
    low, high = inverter_n[0].strip("right"), inverter_p[0].strip("right")
    built.box("li", low.left, low.top, low.right, high.bottom)
    rb_x = low.center().x
    built.cut("mcon", rb_x, RB_TRACK)
    built.box("met1", rb_x - row.PAD // 2, RB_TRACK - 160, rb_x + row.PAD // 2, RB_TRACK + 160)
    rb_drops = [(stage1, _centre("n")), (third_n[2].x, _centre("n")), (hold_p[0].x - 200, _centre("p"))]
    _via_stack(built, rb_x, RB_TRACK)
    built.hline("met2", rb_x - 70, rb_drops[-1][0] + 70, RB_TRACK, 140)
    for x, y in rb_drops:
        _via_stack(built, x, y)
        built.vline("met2", x, RB_TRACK - 70, y, 140)

    # route CLK over the contacts
    clk_drops = [(stage1 + 1490, _centre("p")), (stage3 - 40, _centre("n"))]
    built.hline("met2", clk_drops[0][0] - 70, clk_drops[1][0] + 70, CLK_TRACK, 140)
    for x, y in clk_drops:
        _via_stack(built, x, y)
        built.vline("met2", x, y, CLK_TRACK + 70, 140)

    # route S1 on li under the n row and met1 up to the pfets
    width = row.MCON_PAD[0]
    s1_low = first_n[1].strip("right")
    built.box("li", s1_low.left, s1_low.top, s1_low.right, LI_TRACK[1])
    built.box("li", s1_low.left, LI_TRACK[0], second_n[1].x + row.LI_WIDTH // 2, LI_TRACK[1])
    built.box("li", second_n[1].x - row.LI_WIDTH // 2, LI_TRACK[0], second_n[1].x + row.LI_WIDTH // 2, s1_pad.bottom)
    s1_y = row.PFET_TOP - 210
    built.strip_contact(first_n[1], "right")
    left = built.mcon(reset_p[0].strip("right").center().x, s1_y)
    right = built.mcon(first_p[1].strip("right").center().x, s1_y)
    built.box("met1", left.left, left.bottom, right.right, right.top)
    built.vline("met1", s1_low.center().x - 15, first_n[1].diff.center().y, s1_y, 140)

    # route S2 through the p row
    s2_low = second_n[1].strip("right")
    s2_high = third_p[0].strip("left")
    built.strip_contact(second_n[1], "right")
    built.mcon(s2_high.center().x, row.PFET_BOTTOM + 170)
    bar = built.box("met1", s2_low.center().x - width // 2, _centre("p") - 145, stage3 + 480 + width // 2,
                    _centre("p") + 145)
    built.vline("met1", s2_low.center().x, second_n[1].diff.center().y, bar.top, width)
    built.vline("met1", s2_high.center().x, bar.bottom, row.PFET_BOTTOM + 170 + 145, width)

    # route QB on li under the n row and met1 over the pfets
    qb_low = third_n[0].strip("left")
    qb_high = hold_p[0].strip("right")
    qb_keeper = keeper.strip("right")
    if qb_keeper.center().x != qb_high.center().x:
        raise RuntimeError("flip_flop: the QB strips of M14 and M13 do not line up")
    built.box("li", qb_low.left, qb_low.top, qb_low.right, LI_TRACK[1])
    built.box("li", qb_low.left, LI_TRACK[0], qb_keeper.right, LI_TRACK[1])
    built.box("li", qb_keeper.left, qb_keeper.top, qb_keeper.right, qb_high.bottom)
    built.box("li", qb_keeper.left, qb_pad.bottom, qb_pad.right, qb_pad.top)
    qb_y = row.PFET_TOP - 210
    left = built.mcon(third_p[1].strip("right").center().x, qb_y)
    right = built.mcon(qb_high.center().x, qb_y)
    built.box("met1", left.left, left.bottom, right.right, right.top)

    # route Q to the keeper's gate
    q_low, q_high = output_n[0].strip("right"), output_p[0].strip("right")
    built.box("li", q_low.left, q_low.top, q_low.right, q_high.bottom)
    built.cut("mcon", q_low.center().x, _centre("n"))
    q_bar = db.Box(keeper.x - width // 2, _centre("n") - 145, q_low.center().x + row.PAD // 2, _centre("n") + 145)
    built.pin("Q", "met1", q_bar)

    _declare(built, cell)
    return _renamed(built.finish(), name)


CELLS = {
    "inverter_x1": inverter_x1,
    "inverter_x2": inverter_x2,
    "plate_driver": plate_driver,
    "nand2": nand2,
    "nor2": nor2,
    "delay_cell": delay_cell,
    "flip_flop": flip_flop,
}


def build(name: str) -> Cell:
    """The library cell called name."""
    if name not in CELLS:
        raise ValueError(f"unknown logic cell {name!r}; the library holds {', '.join(CELLS)}")
    return CELLS[name]()


def bare_devices() -> list[devices.Device]:
    """Every bare finger that the cells draw."""
    found = {}
    for cell, sizes in SIZES.items():
        for device, size in sizes.items():
            count, width = row.split(size.width_um)
            spec = row.bare(size.model, width, tech.nm(size.length_um))
            found[spec.name] = spec
    return list(found.values())
