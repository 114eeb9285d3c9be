"""MiM capacitor cells"""

from __future__ import annotations

from hadtile.layout import Cell
from hadtile.primitives.cap_grid import DUMMY, VSS, Geometry, Unit, cap_grid

__all__ = ["DUMMY", "VSS", "Geometry", "Unit", "cap_grid", "unit_cap", "cap_array_bridge7",
           "bridge_sites", "bridge_units"]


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
