"""MiM capacitor cells"""

from __future__ import annotations

from hadtile.layout import Cell
from hadtile.primitives.cap_grid import DUMMY, VSS, Geometry, Unit, cap_grid

__all__ = ["DUMMY", "VSS", "Geometry", "Unit", "cap_grid", "unit_cap", "cap_array_bridge7",
           "bridge_sites", "bridge_units", "cap_array_binary6", "binary_sites", "binary_units"]


def unit_cap() -> Cell:
    """One unit inside a full ring of dummy units."""
    return cap_grid("unit_cap", [[Unit("TOP", "BOT")]], ["BOT"], ["TOP"])


# Bridge array of one DAC side. The LSB sub-array sits in its own columns on
# the left, behind a column of dummies that also holds the bridge unit,
# because a coupling from an LSB-side bottom plate to the MSB node counts
# eight times its size. The bridge's plate is on the MSB node, so only dummies
# and MSB units stand beside it. Even bits are split into an H half (VREF
# while tracking) and an L half (VSS). Rows count from the bottom.
MSB_NODE = "TOP"
BRIDGE_NODE = "BRIDGE"
BRIDGE_BITS = ["B64H", "B64L", "B32H", "B32L", "B16H", "B16L", "B8",
               "B4H", "B4L", "B2H", "B2L", "B1"]
LSB_PLAN = [
    ["B4H", None, "bridge"],
    ["B2H", "B4L", None],
    ["B4L", "B2L", None],
    ["B1", "B4H", None],
]
# A Latin square: each half of bits 64 and 32 has one unit in every row and
# column, so a systematic error of one row or column moves every such half
# alike, and the halves of 32 are point-symmetric pairs. The inner dummy
# stands beside the bridge unit, whose plate would add 0.19 fF to a neighbour.
# Bit 8 stays beside the centre, so a half of bit 16 sits in the right edge
# column, whose units the grid's met5 stubs bring to the block's mean.
MSB_PLAN = [
    [None, "B64L", "B32H", "B64H"],
    ["B64H", "B8", "B64L", "B32L"],
    ["B32L", "B64H", "B16H", "B64L"],
    ["B64L", "B32H", "B64H", "B16L"],
]


def bridge_sites() -> list[list[Unit | None]]:
    sites: list[list[Unit | None]] = []
    for lsb, msb in zip(LSB_PLAN, MSB_PLAN):
        row: list[Unit | None] = []
        for net in lsb:
            if net is None:
                row.append(None)
            elif net == "bridge":
                # bottom plate on the MSB node: its parasitics only scale the array
                row.append(Unit(BRIDGE_NODE, MSB_NODE))
            else:
                row.append(Unit(BRIDGE_NODE, net))
        row.extend(Unit(MSB_NODE, net) if net else None for net in msb)
        sites.append(row)
    return sites


# Length of the bridge trim's plate, set from the dac's extraction, whose
# bridge node also carries the reset switch.
BRIDGE_TRIM_NM = 7200


def cap_array_bridge7() -> Cell:
    """One side of the DAC: MSB units 8, 4, 2, 1 and LSB units 4, 2, 1 with a trimmed unit bridge."""
    return cap_grid("cap_array_bridge7", bridge_sites(), BRIDGE_BITS, [MSB_NODE, BRIDGE_NODE],
                    trim_nm=BRIDGE_TRIM_NM)


def bridge_units() -> dict[str, tuple[str, int]]:
    """Each bottom-plate net of the bridge array: its top node and unit count."""
    counts: dict[str, tuple[str, int]] = {}
    for row in bridge_sites():
        for unit in row:
            if unit and unit.bottom in BRIDGE_BITS:
                top, count = counts.get(unit.bottom, (unit.top, 0))
                counts[unit.bottom] = (top, count + 1)
    return {net: counts[net] for net in BRIDGE_BITS}


# Binary array of 32, 16, 8, 4, 2 and 1 units on one top node. Bits 32, 16
# and 8 have 4, 2 and 1 units in every row and column, and the other eight
# sites take one site a row and column. Every bit but B1 is point-symmetric,
# and B1 and the inner dummy are each other's images next to the centre, so
# every other centroid lies exactly at the centre. A bottom-plate track
# couples to the top node at each column gap that it crosses on its way to
# the buses, so bits 32 and 16 start every row as far left as their column
# counts allow. Rows count from the bottom.
BINARY_NODE = "TOP"
BINARY_BITS = ["B32", "B16", "B8", "B4", "B2", "B1"]
BINARY_PLAN = [
    ["B32", "B16", "B4", "B8", "B32", "B32", "B32", "B16"],
    ["B32", "B2", "B32", "B16", "B16", "B32", "B32", "B8"],
    ["B32", "B8", "B16", "B32", "B32", "B16", "B32", "B4"],
    ["B16", "B32", "B8", "B32", "B1", "B32", "B16", "B32"],
    ["B32", "B16", "B32", None, "B32", "B8", "B32", "B16"],
    ["B4", "B32", "B16", "B32", "B32", "B16", "B8", "B32"],
    ["B8", "B32", "B32", "B16", "B16", "B32", "B2", "B32"],
    ["B16", "B32", "B32", "B32", "B8", "B4", "B16", "B32"],
]


def binary_sites() -> list[list[Unit | None]]:
    return [[Unit(BINARY_NODE, net) if net else None for net in row] for row in BINARY_PLAN]


def cap_array_binary6() -> Cell:
    """Common-centroid binary array of 32, 16, 8, 4, 2 and 1 units in a ring of dummies."""
    return cap_grid("cap_array_binary6", binary_sites(), BINARY_BITS, [BINARY_NODE])


def binary_units() -> dict[str, tuple[str, int]]:
    """Each bottom-plate net of the binary array: its top node and unit count."""
    counts = {net: 0 for net in BINARY_BITS}
    for row in BINARY_PLAN:
        for net in row:
            if net:
                counts[net] += 1
    return {net: (BINARY_NODE, counts[net]) for net in BINARY_BITS}
