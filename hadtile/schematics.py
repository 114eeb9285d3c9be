"""Schematic netlists from xschem"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from hadtile import tech

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "xschem"
BUILD = Path("build") / "netlist"
LOGIC_CELLS = ("inverter_x1", "inverter_x2", "nand2", "nor2", "flip_flop", "delay_cell", "plate_driver")
SCHEMATICS = ("comparator", "cmos_switch", "bootstrap_switch") + LOGIC_CELLS + ("sar_logic",)


def xschemrc() -> Path:
    path = tech.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing from the process kit")
    return path


def netlist(cell: str, out: Path = BUILD, folder: Path = FOLDER) -> Path:
    """Write CELL.spice from folder/CELL.sch with xschem in batch, the top level as a subcircuit."""
    schematic = folder / f"{cell}.sch"
    for path in (schematic, folder / f"{cell}.sym"):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # The port order comes from the symbol next to the schematic. The kit's
    # xschemrc opens a TCP port for a waveform viewer, which batch runs do
    # not need and which two runs at once would fight over. Undo is kept in
    # memory, because runs started together share the undo folder on disk
    # and can cut a hierarchical netlist short. The schematic's own folder
    # is searched for the symbols of the project's cells.
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(xschemrc()),
               "--tcl", f"set top_is_subckt 1; set bespice_listen_port {{}}; set undo_type memory; "
                        f"append XSCHEM_LIBRARY_PATH :{folder.resolve()}",
               "-o", str(out.resolve()), "-N", target.name, str(schematic.resolve())]
    result = subprocess.run(command, capture_output=True, text=True)
    log = out / f"{cell}.xschem.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"xschem exited with {result.returncode} on {schematic}; see {log}")

    # xschem leaves an unknown symbol out of the netlist and still exits 0
    text = target.read_text()
    missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if missing or "Symbol not found" in result.stderr + result.stdout:
        names = ", ".join(f"{name} ({symbol})" for name, symbol in missing) or "see the log"
        raise RuntimeError(f"{schematic}: symbols not found for {names}; see {log}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
        raise RuntimeError(f"{target} holds no subcircuit {cell}")
    target.write_text(relative_paths(text, folder.parent))
    print(f"netlist {cell}: {schematic.relative_to(folder.parent)} -> {target}")
    return target


# drop machine paths
def relative_paths(text: str, root: Path) -> str:
    """The netlist with each sch_path comment given from root, so that no folder of this machine is written.

    A path outside root is left as it is.
    """
    def shown(match: re.Match) -> str:
        path = Path(match.group(2))
        inside = path.is_relative_to(root.resolve())
        return match.group(1) + (str(path.relative_to(root.resolve())) if inside else match.group(2))

    return re.sub(r"^(\*\*\s*sch_path:\s*)(\S+)$", shown, text, flags=re.M)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the netlists of the xschem schematics")
    parser.add_argument("cells", nargs="*", help="schematics to netlist (default: all)")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder of the schematics and symbols")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in SCHEMATICS]
    if unknown:
        parser.error(f"unknown schematics: {', '.join(unknown)}")
    for cell in args.cells or SCHEMATICS:
        netlist(cell, args.out, args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
