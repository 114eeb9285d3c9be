"""Build every cell"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from hadtile import schematics
from hadtile.blocks import bootstrap, comparator, dac, sampling
from hadtile.layout import BUILD
from hadtile.logic import abutment
from hadtile.logic import cells as logic
from hadtile.primitives import bus, capacitors, pairs, rings, switches, via_stack
from hadtile.primitives import dnwell

CELLS = {
    "unit_cap": capacitors.unit_cap,
    "cap_array_bridge7": capacitors.cap_array_bridge7,
    "via_stack": via_stack.via_stack,
    "ptap_ring": rings.ptap_ring,
    "reset_switch": switches.reset_switch,
    "dac": dac.dac,
    "nwell_ring": rings.nwell_ring,
    "input_pair": pairs.input_pair,
    "latch_pair": pairs.latch_pair,
    "latch_pair_p": pairs.latch_pair_p,
    "comparator": comparator.comparator,
    "cap_array_binary6": capacitors.cap_array_binary6,
    "topplate_bus": bus.topplate_bus,
    "bootstrap_switch": bootstrap.bootstrap_switch,
}
CELLS["cmos_switch"] = sampling.cmos_switch
CELLS["dnwell_ring"] = dnwell.dnwell_ring
CELLS.update(logic.CELLS)
CELLS["logic_abutment"] = abutment.logic_abutment

# characterisation cells, built on request and never signed off
STUDIES = {
    "dac_units": dac.unit_study,
    "unit_alone": lambda: dac.pair_study(beside=False),
    "unit_beside": lambda: dac.pair_study(beside=True),
    "topplate_bus_40": lambda: bus.topplate_bus(40.0, name="topplate_bus_40"),
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write GDS and netlists of the cells")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)

    known = {**CELLS, **STUDIES}
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    for name in args.cells or CELLS:
        cell = known[name]()
        gds, spice = cell.write(args.build)
        if name in schematics.SCHEMATICS:
            # LVS checks the layout against xschem's netlist; the drawn one stays beside it
            spice = spice.replace(spice.with_suffix(".layout.spice"))
            schematics.netlist(name, args.build / "netlist")
        width, height = cell.size_um()
        print(f"cell {name}: {width:.2f} x {height:.2f} um -> {gds}, {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
