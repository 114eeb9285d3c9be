"""Top-plate bus capacitance"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from hadtile import extraction, tech
from hadtile.sizing.wiring import FRINGE_REACH, coefficient, magic_coefficients

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# committed extractions of the bus at two lengths (make fixtures), by length in um
FIXTURES = {
    20.0: CASES / "topplate_bus.extracted.spice",
    40.0: CASES / "topplate_bus_40.extracted.spice",
}
BUS = "TOP"
SHIELD = "VSS"


def hand_per_um(width_nm: int | None = None, space_nm: int | None = None) -> dict[str, float]:
    """Capacitance of the bus to its shield per um of length, by Magic's coefficients, in aF/um.

    The walls stop each edge's fringe at the gap, as Magic does for a shape on
    the same plane, so the fringe to the floor and the roof lands only within it.
    """
    width = (tech.nm(tech.rule("m4.1")) if width_nm is None else width_nm) / 1000
    space = (tech.nm(tech.rule("m4.2")) if space_nm is None else space_nm) / 1000
    if width <= 0 or space <= 0:
        raise ValueError(f"the bus needs a positive width and space, not {width} and {space} um")
    below, above = coefficient("overlap", "m4", "m3"), coefficient("overlap", "m5", "m4")
    sidewall, offset = magic_coefficients()[("sidewall", "allm4")]

    def share(area_af: float) -> float:
        return 0.6366 * math.atan(FRINGE_REACH * area_af * space)

    return {
        "floor, area": below * width,
        "roof, area": above * width,
        "walls, side to side": 2 * sidewall / (space + offset),
        "floor, fringe of both edges": 2 * coefficient("sideoverlap", "m4", "m3") * share(below),
        "roof, fringe of both edges": 2 * coefficient("sideoverlap", "m4", "m5") * share(above),
    }


def couplings(path: Path) -> dict[str, float]:
    """Capacitance of the bus to every other net of an extraction, in F."""
    extracted = extraction.load(path)
    if BUS not in extracted.ports or SHIELD not in extracted.ports:
        raise ValueError(f"{path}: ports {BUS} and {SHIELD} are needed, found {' '.join(extracted.ports)}")
    found = {}
    for pair, value in extracted.pairs.items():
        if BUS in pair and pair != (BUS, BUS):
            other = pair[1] if pair[0] == BUS else pair[0]
            found[other] = found.get(other, 0.0) + value
    if found.get(SHIELD, 0.0) <= 0:
        raise ValueError(f"{path}: no capacitance from {BUS} to {SHIELD}")
    return found


def figures(fixtures: dict[float, Path] = FIXTURES) -> dict:
    """Totals at each length, and the per-um figure from the difference of the shortest and longest."""
    if len(fixtures) < 2:
        raise ValueError("two extractions of different lengths are needed")
    lengths = sorted(fixtures)
    found = {length: couplings(fixtures[length]) for length in lengths}
    short, long = lengths[0], lengths[-1]
    per_um = (found[long][SHIELD] - found[short][SHIELD]) / (long - short)
    return {
        "lengths_um": lengths,
        "to_shield_F": {length: found[length][SHIELD] for length in lengths},
        "others_F": {length: {net: value for net, value in found[length].items() if net != SHIELD}
                     for length in lengths},
        "per_um_F": per_um,
        "ends_F": found[short][SHIELD] - per_um * short,
        "hand_per_um_F": sum(hand_per_um().values()) * 1e-18,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Capacitance of the extracted top-plate bus against the hand figure")
    parser.add_argument("--short", type=Path, default=FIXTURES[20.0], help="extraction at 20 um")
    parser.add_argument("--long", type=Path, default=FIXTURES[40.0], help="extraction at 40 um")
    args = parser.parse_args(argv)
    found = figures({20.0: args.short, 40.0: args.long})

    print("hand, aF/um")
    for term, value in hand_per_um().items():
        print(f"  {term:30} {value:8.2f}")
    print(f"  {'sum':30} {found['hand_per_um_F'] * 1e18:8.2f}")
    print(f"extracted per um    {found['per_um_F'] * 1e18:8.2f} aF/um")
    print(f"extracted ends      {found['ends_F'] * 1e15:8.3f} fF")
    for length in found["lengths_um"]:
        others = ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in found["others_F"][length].items())
        print(f"{length:5.1f} um: {BUS} to {SHIELD} {found['to_shield_F'][length] * 1e15:.3f} fF; "
              f"to others: {others or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
