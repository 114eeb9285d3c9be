"""Device cells drawn by Magic"""

from __future__ import annotations

import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hadtile import tech

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "magic" / "gencell.tcl"
BUILD = Path("build") / "devices"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Device:
    name: str
    generator: str
    parameters: dict = field(default_factory=dict)
    model: str = ""

    def tcl(self) -> str:
        flat = " ".join(f"{key} {value}" for key, value in self.parameters.items())
        return f"{self.name} {self.generator} {{{flat}}}"


def mim(width_um: float, length_um: float) -> Device:
    """One cap_mim_m3_1 with its top contact in a strip on the west side."""
    for value in (width_um, length_um):
        if tech.size_nm(value, "MiM side") < tech.nm(tech.rule("capm.1")):
            raise ValueError(f"MiM side {value} um is below capm.1 ({tech.rule('capm.1')} um)")
    name = f"mim_w{width_um:g}_l{length_um:g}".replace(".", "p")
    return Device(
        name,
        MIM_MODEL,
        # A narrow top contact on the west side leaves room on the plate for a
        # via4, which Magic will not stack on a MiM contact, and cuts the
        # extracted plate-to-plate wiring capacitance from 0.51 to 0.29 fF.
        {"w": f"{width_um:g}", "l": f"{length_um:g}", "nx": 1, "ny": 1, "ccov": "+20"},
        MIM_MODEL,
    )


def nfet(width_um: float, length_um: float) -> Device:
    """One 1.8 V nfet finger with gate contacts at both ends and no guard ring of Magic's."""
    return _finger("nfet", NFET_MODEL, width_um, length_um)


def pfet(width_um: float, length_um: float) -> Device:
    """One 1.8 V pfet finger with gate contacts at both ends and no guard ring of Magic's."""
    return _finger("pfet", PFET_MODEL, width_um, length_um)


def bare_nfet(width_um: float, length_um: float) -> Device:
    """One 1.8 V nfet finger with its terminals on li only: no gate contact, mcon or met1."""
    return _bare("nfet", NFET_MODEL, width_um, length_um)


def bare_pfet(width_um: float, length_um: float) -> Device:
    """One 1.8 V pfet finger with its terminals on li only: no gate contact, mcon or met1."""
    return _bare("pfet", PFET_MODEL, width_um, length_um)


def _checked(kind: str, width_um: float, length_um: float) -> str:
    width = tech.size_nm(width_um, f"{kind} width")
    length = tech.size_nm(length_um, f"{kind} length")
    if width < tech.nm(tech.rule("difftap.2")):
        raise ValueError(f"{kind} width {width_um} um is below difftap.2 ({tech.rule('difftap.2')} um)")
    if length < tech.nm(tech.rule("poly.1a")):
        raise ValueError(f"{kind} length {length_um} um is below poly.1a ({tech.rule('poly.1a')} um)")
    return f"{kind}_w{width_um:g}_l{length_um:g}".replace(".", "p")


def _bare(kind: str, model: str, width_um: float, length_um: float) -> Device:
    name = _checked(kind, width_um, length_um) + "_bare"
    # The logic cells draw their own gate contacts and metal, so that fingers
    # can share diffusion and a gate can run straight from nfet to pfet.
    return Device(
        name,
        model,
        {"w": f"{width_um:g}", "l": f"{length_um:g}", "nf": 1, "guard": 0, "topc": 0, "botc": 0,
         "viasrc": 0, "viadrn": 0, "viagate": 0},
        model,
    )


def _finger(kind: str, model: str, width_um: float, length_um: float) -> Device:
    name = _checked(kind, width_um, length_um)
    # The cell's own tap ring is the body tie, so Magic's guard ring is left out.
    return Device(
        name,
        model,
        {"w": f"{width_um:g}", "l": f"{length_um:g}", "nf": 1, "guard": 0, "topc": 1, "botc": 1},
        model,
    )


# fingers of the comparator's rows
COMPARATOR_FINGERS = [nfet(2, 0.15), nfet(1, 0.15), pfet(1, 0.15), nfet(0.84, 0.15), pfet(0.84, 0.15)]

# fingers of the CMOS sampling switch that the comparator does not use
SWITCH_FINGERS = [pfet(4, 0.15)]

# fingers of the bootstrapped switch's rows that the comparator does not use
BOOTSTRAP_FINGERS = [nfet(2.5, 0.15), nfet(12, 2), pfet(2, 0.15), nfet(0.42, 0.5), pfet(0.42, 0.5),
                     nfet(0.42, 0.15), pfet(0.42, 0.15), nfet(0.42, 1)]


def registry() -> list[Device]:
    """Every distinct device that the primitives draw."""
    from hadtile.logic import cells

    return [mim(2, 2), nfet(8, 0.15)] + COMPARATOR_FINGERS + SWITCH_FINGERS + BOOTSTRAP_FINGERS + cells.bare_devices()


def generate(devices: list[Device], out: Path = BUILD) -> list[Path]:
    """Run Magic once for all devices and check each GDS it wrote."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / "generate.tcl"
    listing = "\n    ".join(device.tcl() for device in devices)
    script.write_text(
        f"set hadtile_out {{{out.resolve()}}}\n"
        f"set hadtile_devices {{\n    {listing}\n}}\n"
        f"source {{{TCL}}}\n"
    )
    for device in devices:
        (out / f"{device.name}.gds").unlink(missing_ok=True)

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (out / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"Magic exited with {result.returncode}; see {out / 'magic.log'}")

    written = []
    for device in devices:
        path = out / f"{device.name}.gds"
        if f"DEVICE DONE {device.name}" not in result.stdout or not path.is_file():
            raise RuntimeError(f"Magic did not draw {device.name}; see {out / 'magic.log'}")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(device.name) or layout.cell(device.name).bbox().empty():
            raise RuntimeError(f"{path} holds no drawn cell {device.name}")
        written.append(path)
        print(f"device {device.name}: {path}")
    return written


def load(layout: db.Layout, device: Device, folder: Path = BUILD) -> db.Cell:
    """Read a generated device into a layout, once."""
    if layout.has_cell(device.name):
        return layout.cell(device.name)
    path = folder / f"{device.name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make devices")
    layout.read(str(path))
    return layout.cell(device.name)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw every device with Magic")
    parser.add_argument("--out", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    generate(registry(), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
