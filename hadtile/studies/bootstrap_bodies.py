"""Body terminals of the bootstrapped switch"""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hadtile.benches import device_voltage, voltage_check, waveforms
from hadtile.benches.clock import CLOCK
from hadtile.sizing.bootstrap import CORNERS
from hadtile.spice import DAC_NETLIST, corner_header

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "bootstrap_bodies.md"
# The variants edit the schematic as it stood before its wells, which the
# drawn schematic now is with variant three_wells_wide_m5 applied.
NETLIST = ROOT / "tests" / "cases" / "bootstrap_switch.before_wells.spice"
BUILD = Path("build") / "bootstrap_bodies"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LIMITS = {"max_terminal_v": 1.98, "max_forward_v": 0.3, "max_well_forward_v": 0.3}

# Local delay of CLKSB for the bottom-plate pull-down: two inverters, the
# second falling through a 1 um long nfet
DELAY = (
    f"XM16 INVX CLKSB VDD VDD {PFET} W=0.42 L=0.15",
    f"XM17 INVX CLKSB VSS VSS {NFET} W=0.42 L=0.15",
    f"XM18 DELAY INVX VDD VDD {PFET} W=1 L=0.15",
    f"XM19 DELAY INVX SLOW VSS {NFET} W=0.42 L=0.15",
    f"XM20 SLOW VDD VSS VSS {NFET} W=0.42 L=1",
)
# The same delay with its first inverter and M18 doubled, so that DELAY rises
# sooner at the start of the hold phase
FAST_DELAY = (
    f"XM16 INVX CLKSB VDD VDD {PFET} W=0.42 L=0.15 mult=2 m=2",
    f"XM17 INVX CLKSB VSS VSS {NFET} W=0.42 L=0.15 mult=2 m=2",
    f"XM18 DELAY INVX VDD VDD {PFET} W=1 L=0.15 mult=2 m=2",
    *DELAY[3:],
)
FOLLOWER = f"XM15 VDD UPPER LOWER LOWER {NFET} W=1 L=0.15"
WEAK_GATE = {"XM3": (0.42, 0.5, 1), "XM4": (0.42, 0.5, 1)}
WELLS = {"XM1": "BOTTOM", "XM2": "BOTTOM", "XM8": "BOTTOM", "XM11": "UPPER", "XM12": "UPPER", "XM13": "LOWER"}
# UPPER rises to about VIN + VDD - 0.5 V, so its deep n-well must sit on TOP
DEEP_WELLS = {"BOTTOM": "VDD", "UPPER": "TOP", "LOWER": "VDD"}


@dataclass(frozen=True)
class Variant:
    """Edits of the schematic's netlist: bodies, gates, sizes (W, L, m), devices dropped and added."""

    about: str
    bodies: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    dropped: tuple = ()
    added: tuple = ()
    wells: dict = field(default_factory=dict)  # body net of an isolated p-well: net of its deep n-well


VARIANTS = {
    "as_drawn": Variant("the schematic as drawn, every nfet body on VSS"),
    "bottom_well": Variant(
        "M1, M2, M3, M8, M9, M11, M12 and M13 in one p-well on BOTTOM",
        bodies={name: "BOTTOM" for name in ("XM1", "XM2", "XM8", "XM9", "XM11", "XM12", "XM13")},
        wells={"BOTTOM": "VDD"}),
    "gate_driven_m3": Variant(
        "as bottom_well, with M3 driven by GATE and M4 removed",
        bodies={name: "BOTTOM" for name in ("XM1", "XM2", "XM3", "XM8", "XM9", "XM11", "XM12", "XM13")},
        gates={"XM3": "GATE"}, dropped=("XM4",), wells={"BOTTOM": "VDD"}),
    "weak_gate": Variant(
        "as bottom_well with M3 on VSS, and M3 and M4 reduced to 0.42/0.5",
        bodies={name: "BOTTOM" for name in ("XM1", "XM2", "XM8", "XM9", "XM11", "XM12", "XM13")},
        sizes=WEAK_GATE, wells={"BOTTOM": "VDD"}),
    "three_wells": Variant(
        "p-wells on BOTTOM (M1, M2, M8), UPPER (M11, M12) and LOWER (M13, M15); M3 and M4 reduced to 0.42/0.5; "
        "M5 driven by CLKSB through a local delay; LOWER held by an nfet follower of UPPER in place of the PMOS clamp",
        bodies=WELLS, sizes=WEAK_GATE, gates={"XM5": "DELAY"}, dropped=("XM15",), added=DELAY + (FOLLOWER,),
        wells=DEEP_WELLS),
    "three_wells_wide_m5": Variant(
        "as three_wells, with M5 doubled to 8 fingers",
        bodies=WELLS, sizes={**WEAK_GATE, "XM5": (1, 0.15, 8)}, gates={"XM5": "DELAY"}, dropped=("XM15",),
        added=DELAY + (FOLLOWER,), wells=DEEP_WELLS),
    "three_wells_gate_m21": Variant(
        "as three_wells_wide_m5, with a second path from IN to BOTTOM, M21 (nfet 2/0.15 in the BOTTOM well), "
        "driven by GATE",
        bodies=WELLS, sizes={**WEAK_GATE, "XM5": (1, 0.15, 8)}, gates={"XM5": "DELAY"}, dropped=("XM15",),
        added=DELAY + (FOLLOWER, f"XM21 BOTTOM GATE IN BOTTOM {NFET} W=2 L=0.15"), wells=DEEP_WELLS),
    "three_wells_gate_m21_fast_delay": Variant(
        "as three_wells_gate_m21, with M16, M17 and M18 of the delay and M6 doubled to two fingers",
        bodies=WELLS, sizes={**WEAK_GATE, "XM5": (1, 0.15, 8), "XM6": (2, 0.15, 2)}, gates={"XM5": "DELAY"},
        dropped=("XM15",), added=FAST_DELAY + (FOLLOWER, f"XM21 BOTTOM GATE IN BOTTOM {NFET} W=2 L=0.15"),
        wells=DEEP_WELLS),
    "three_wells_wide_m5_vdd_wells": Variant(
        "as three_wells_wide_m5, with every deep n-well on VDD",
        bodies=WELLS, sizes={**WEAK_GATE, "XM5": (1, 0.15, 8)}, gates={"XM5": "DELAY"}, dropped=("XM15",),
        added=DELAY + (FOLLOWER,), wells={body: "VDD" for body in DEEP_WELLS}),
}

GEOMETRY = re.compile(r"^(ad|as|pd|ps|nrd|nrs|mult|m|w|l)=", re.I)


# Netlist

def edit_line(words: list[str], variant: Variant) -> list[str]:
    """One device line with the variant's body, gate and size."""
    name = words[0]
    if name in variant.bodies:
        words[4] = variant.bodies[name]
    if name in variant.gates:
        words[2] = variant.gates[name]
    if name in variant.sizes:
        width, length, count = variant.sizes[name]
        words = [word for word in words if not GEOMETRY.match(word)]
        words += [f"W={width:g}", f"L={length:g}", f"mult={count}", f"m={count}"]
    return words


def netlist(source: str, variant: Variant) -> str:
    """The schematic's netlist with one variant's edits; every edited device must exist."""
    statements = []
    for line in source.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)

    found, lines = set(), []
    for line in statements:
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            found.add(words[0])
            if words[0] in variant.dropped:
                continue
            words = edit_line(words, variant)
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            lines += variant.added
        lines.append(line)

    named = set(variant.bodies) | set(variant.gates) | set(variant.sizes) | set(variant.dropped)
    missing = sorted(named - found)
    if missing:
        raise ValueError(f"no device {', '.join(missing)} in the netlist")
    if not any(line.split()[:1] == [".ends"] for line in statements):
        raise ValueError("netlist has no .ends")
    return "\n".join(lines) + "\n"


# Deep n-well junctions

def well_forward(devices: list[voltage_check.Device], waves: waveforms.Waves) -> tuple[float, str]:
    """The largest forward bias of an isolated p-well to its deep n-well among the bench's devices.

    A variant without isolated p-wells has no such junction and gives 0 V.
    """
    wells = [device for device in devices if device.kind == "pwell"]
    if not wells:
        return 0.0, "none"
    found = voltage_check.worst([voltage_check.peak(device, waves, voltage_check.forward_stress) for device in wells])
    return found.value, found.describe()


# Runs

def run(name: str, corner, folder: Path, source: str) -> dict:
    """The device voltage bench on one variant at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    switch = folder / "bootstrap_switch.spice"
    switch.write_text(netlist(source, VARIANTS[name]))
    header = folder / "header.spice"
    header.write_text("\n".join(corner_header(corner)) + "\n")
    wells = VARIANTS[name].wells
    result, notes = device_voltage.measure(header, switch, DAC_NETLIST, folder, wells)
    devices = device_voltage.bench(switch, DAC_NETLIST, wells).devices
    waves = waveforms.read(folder / "device_voltage.raw").window(CLOCK.measure_ns * 1e-9)
    result["max_well_forward_v"], where = well_forward(devices, waves)
    notes = notes + [f"max_well_forward_v {result['max_well_forward_v']:.4f} V on {where}"]
    print(f"bootstrap bodies: {name} {corner.name} max_terminal_v {result['max_terminal_v']:.3f} "
          f"max_forward_v {result['max_forward_v']:.3f} max_well_forward_v {result['max_well_forward_v']:.3f}", flush=True)
    return {"variant": name, "corner": corner.name, "run": str(folder), **result, "notes": notes}


def run_all(source: str, names: list[str], threads: int) -> list[dict]:
    jobs = [(name, corner) for name in names for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=threads) as pool:
        return list(pool.map(lambda job: run(job[0], job[1], BUILD / f"{job[0]}_{job[1].name}", source), jobs))


# Report

def worst(found: list[dict], name: str, key: str) -> dict:
    """The run of a variant with the largest figure; ties go to the first corner."""
    runs = [item for item in found if item["variant"] == name]
    if not runs:
        raise ValueError(f"no run of {name}")
    return max(runs, key=lambda item: item[key])


def render(found: list[dict], names: list[str]) -> str:
    lines = ["# Body terminals of the bootstrapped switch (generated by `python3 -m hadtile.studies.bootstrap_bodies`)", "",
             "This report is written from tests/cases/bootstrap_switch.before_wells.spice, the netlist that xschem "
             "wrote from xschem/bootstrap_switch.sch before its isolated wells were drawn, and the sky130A models "
             "under $PDK_ROOT. Do not edit it by hand. "
             "Each variant below edits that netlist, and the device voltage bench (`python3 -m "
             "hadtile.benches.device_voltage`) runs on the result with the extracted dac of tests/cases/ at every "
             "corner. A run is named VARIANT_CORNER, and its deck, log and waveforms are left in "
             "build/bootstrap_bodies/VARIANT_CORNER/.", "",
             f"The limits are {LIMITS['max_terminal_v']:g} V between any two terminals of a device, the body "
             f"included, and {LIMITS['max_forward_v']:g} V forward on a junction, a p-well's junction to its deep "
             "n-well included.", "",
             "| Variant | Edits | Deep n-wells |", "|---|---|---|"]
    lines += [f"| {name} | {VARIANTS[name].about} | "
              f"{', '.join(f'{body} on {well}' for body, well in VARIANTS[name].wells.items()) or 'none'} |"
              for name in names]
    lines += ["", "| Variant | " + " | ".join(corner.name for corner in CORNERS) + " | Worst device |",
              "|---|" + "---|" * (len(CORNERS) + 1)]
    for name in names:
        cells = []
        for corner in CORNERS:
            item = next(entry for entry in found if entry["variant"] == name and entry["corner"] == corner.name)
            cells.append(f"{item['max_terminal_v']:.3f} / {item['max_forward_v']:.3f} / {item['max_well_forward_v']:.3f}")
        terminal = worst(found, name, "max_terminal_v")
        forward = worst(found, name, "max_forward_v")
        worst_text = f"{terminal['notes'][0].split(' ', 1)[1]} ({terminal['variant']}_{terminal['corner']}); " \
                     f"{forward['notes'][1].split(' ', 1)[1]} ({forward['variant']}_{forward['corner']})"
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {worst_text} |")
    lines += ["", "Each cell gives max_terminal_v / max_forward_v / max_well_forward_v in volts. The last is the "
              "largest forward bias of an isolated p-well to its deep n-well, which the device voltage bench "
              "does not see, because the extracted netlist holds no device for that junction. It reads 0 for a "
              "variant without isolated p-wells.", "",
              "## Reading the table", "",
              "While the switch tracks, its gate sits near VIN + VDD, so the body of every nfet on GATE, TOP or "
              "UPPER must follow the input, or the gate-to-body voltage reaches 3.4 V. BOTTOM follows the input "
              "while tracking and sits at VSS while holding, so it is the natural body of M1, M2 and M8. It must "
              "not rise ahead of OUT after a full-scale step, though, or the drain junction of M1 opens. A weaker "
              "path from IN to BOTTOM keeps it behind OUT, but it then floats while TOP shares its charge with "
              "GATE at the start of tracking and is pulled below VSS. Holding BOTTOM with M5 until the sharing "
              "is over, through a local delay of CLKSB, removes that dip. The stack nodes UPPER and LOWER need "
              "wells of their own, because neither BOTTOM nor VSS stays within 1.98 V of them at every instant, "
              "and LOWER is held by a follower of UPPER so that it never sits more than 0.3 V above UPPER at a "
              "low input. UPPER climbs to about 3 V while tracking, above VDD, so the deep n-well under M11 and "
              "M12 must sit on TOP, which never falls below UPPER. On VDD that junction opens by more than 1 V "
              "(variant three_wells_wide_m5_vdd_wells). The weak path from IN leaves BOTTOM short of the input "
              "at the end of a 5 ns track at ss, which costs THD (report Bootstrapped switch sizing), so "
              "three_wells_gate_m21 adds M21, driven by the boosted gate as in the classic bootstrapped switch, "
              "which turns on only once GATE has risen. On the extracted layout of three_wells_gate_m21 the "
              "wiring of INVX and DELAY delays M5 at the start of the hold phase, while M21 still holds BOTTOM "
              "on IN, and TOP ends more than 0.3 V below VDD. three_wells_gate_m21_fast_delay doubles M16, M17, "
              "M18 and M6 against that. It is the variant drawn."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Device voltages of the bootstrapped switch with its bodies moved")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--threads", type=int, default=4)
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")
    if not args.netlist.is_file():
        print(f"bootstrap bodies: no netlist {args.netlist}", file=sys.stderr)
        return 1

    found = run_all(args.netlist.read_text(), args.variants, args.threads)
    args.report.write_text(render(found, args.variants))
    print(f"report: {args.report}")
    met = [name for name in args.variants
           if all(worst(found, name, key)[key] <= limit for key, limit in LIMITS.items())]
    print(f"bootstrap bodies: {len(found)} runs, variants within both limits: {', '.join(met) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
