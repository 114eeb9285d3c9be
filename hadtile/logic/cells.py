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
}
NETS = {
    "inverter_x1": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "inverter_x2": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "nand2": {"MN1": ("Y", "A", "X"), "MN2": ("X", "B", "VSS"), "MP1": ("Y", "A", "VDD"), "MP2": ("Y", "B", "VDD")},
    "nor2": {"MN1": ("Y", "A", "VSS"), "MN2": ("Y", "B", "VSS"), "MP1": ("X", "A", "VDD"), "MP2": ("Y", "B", "X")},
    "delay_cell": {"MN1": ("MID", "A", "VSS"), "MP1": ("MID", "A", "VDD"),
                   "MN2": ("Y", "MID", "VSS"), "MP2": ("Y", "MID", "VDD")},
    "plate_driver": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VREF")},
}


def _nm(value_um: float) -> int:
    return tech.nm(value_um)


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
        result.append(Finger(device, size.model, width, _nm(size.length_um), left, gate, right))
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


def _declare(built: Row, cell: str) -> None:
    for device, size in SIZES[cell].items():
        drain, gate, source = NETS[cell][device]
        built.device(device, size.model, drain, gate, source, _nm(size.width_um), _nm(size.length_um))


# an inverter, on VDD or on VREF
def _inverter(cell: str, supply: str = "VDD") -> Cell:
    built = Row(cell, PORTS[cell], supply)
    left = row.EDGE_MARGIN
    pull_down = built.chain(fingers(cell, "MN", "VSS"), left)
    pull_up = built.chain(fingers(cell, "MP", supply), left)
    if pull_up[0].x != pull_down[0].x:
        raise RuntimeError(f"{cell}: the first gates of the two chains do not line up")

    # tie the supplies
    for placed in pull_down + pull_up:
        for side in ("left", "right"):
            net = getattr(placed.finger, side)
            if net in ("VSS", supply):
                built.tie(placed, side)

    # join the gates on a poly bar with A's contact left of the first gate
    gates = pull_down + pull_up
    bottom = row.HEADS["n"] - 80
    top = row.HEADS["n"] + row.CONTACT + 80
    first = pull_down[0]
    contact_x = first.x - 200
    built.head(contact_x, "n", reach=(contact_x - 135, max(placed.poly.right for placed in gates)), metal=True)
    for placed in gates:
        built.gate(placed, top if not placed.top else bottom)
    a_pad = db.Box(contact_x - row.PAD // 2, bottom - 40, contact_x + row.PAD // 2, top + 40)
    built.pin("A", "met1", a_pad)

    # join Y: li from the first nfet strip on Y up to the pfet strip above it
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
    built.pin("Y", "met1", db.Box(low.center().x - row.PAD // 2, bottom - 40, low.center().x + row.PAD // 2, top + 40))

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


CELLS = {
    "inverter_x1": inverter_x1,
    "inverter_x2": inverter_x2,
    "plate_driver": plate_driver,
}


def bare_devices() -> list[devices.Device]:
    """Every bare finger that the cells draw."""
    found = {}
    for cell, sizes in SIZES.items():
        for device, size in sizes.items():
            count, width = row.split(size.width_um)
            spec = row.bare(size.model, width, _nm(size.length_um))
            found[spec.name] = spec
    return list(found.values())
