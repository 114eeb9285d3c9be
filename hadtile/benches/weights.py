"""Weights bench of the extracted DAC"""

from __future__ import annotations

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtile import extraction
from hadtile.benches import command, sar

VCM = 0.9
VDD = 1.8
RESET_NS = 1.0
STEP_NS = 2.0
EDGE_PS = 10
GRID_PS = 10
SETTLE_NS = 0.9
# Stands for the open input switch and sets the top nodes' DC: with about
# 0.2 pF on a top node it drains 5e-6 of a step in the 1 ns of its reading
TOP_OHMS = 1e9
# reltol 1e-5 moved the DNL by 1e-6 LSB against 1e-6; 1e-7 with abstol 1e-16 stopped on a too small time step
OPTIONS = "reltol=1e-6 vntol=1e-9"
WEIGHTS_FOLDER = Path("build") / "weights"
LINE = re.compile(r"^d_(\S+) = (\S*)\s*$", re.M)


@dataclass
class Plan:
    """Bench sources and the order in which the bottom plates step."""

    name: str
    ports: list[str]
    plates: list[str]
    sides: tuple[sar.Nets, ...]

    def start(self, index: int) -> float:
        return RESET_NS + STEP_NS * (index + 0.5)

    @property
    def stop(self) -> float:
        return RESET_NS + STEP_NS * (len(self.plates) + 0.5)


def plan(extracted: extraction.Extraction) -> Plan:
    sides = sar.DAC
    wanted = {net for nets in sides for net in nets.msb_bits + nets.lsb_bits + [nets.top, nets.bridge]}
    wanted |= {sides[0].vcm, sides[0].reset, sides[0].ground}
    missing = sorted(wanted - set(extracted.ports))
    if missing:
        raise ValueError(f"{extracted.name or 'netlist'} lacks the dac ports {', '.join(missing)}")
    unknown = sorted(set(extracted.ports) - wanted)
    if unknown:
        raise ValueError(f"{extracted.name} has ports that the bench does not drive: {', '.join(unknown)}")
    plates = [net for nets in sides for net in nets.msb_bits + nets.lsb_bits]
    return Plan(extracted.name, extracted.ports, plates, sides)


# Deck

def node(net: str) -> str:
    return "0" if net == sar.DAC[0].ground else f"w_{net.lower()}"


def sources(bench: Plan) -> list[str]:
    nets = bench.sides[0]
    fall = RESET_NS * 1000
    lines = [f"Vw_vcm {node(nets.vcm)} 0 {VCM:g}",
             f"Vw_reset {node(nets.reset)} 0 pwl(0 {VDD:g} {fall:g}p {VDD:g} {fall + EDGE_PS:g}p 0)"]
    for side in bench.sides:
        lines.append(f"Rw_{side.top.lower()} {node(side.top)} {node(nets.vcm)} {TOP_OHMS:g}")
    for index, plate in enumerate(bench.plates):
        rise = bench.start(index) * 1000
        fall = rise + 1000
        lines.append(f"Vw_{plate.lower()} {node(plate)} 0 pwl(0 0 {rise:g}p 0 {rise + EDGE_PS:g}p {sar.VREF:g} "
                     f"{fall:g}p {sar.VREF:g} {fall + EDGE_PS:g}p 0)")
    lines.append(f"Xw {' '.join(node(port) for port in bench.ports)} {bench.name}")
    return lines


def measures(bench: Plan) -> list[str]:
    # meas keeps seven digits, so the steps are read from the linearized vectors
    lines = [f"linearize {' '.join(f'v({node(side.top)})' for side in bench.sides)}"]
    index = lambda ns: round(ns * 1000 / GRID_PS)
    for number, plate in enumerate(bench.plates):
        rise = bench.start(number)
        for side in bench.sides:
            top = node(side.top)
            key = f"{plate.lower()}_{side.top.lower()}"
            lines += [f"let d_{key} = v({top})[{index(rise + SETTLE_NS)}] - v({top})[{index(rise - 0.1)}]",
                      f"print d_{key}"]
    return lines


def deck(bench: Plan, header: Path, netlist: Path) -> str:
    lines = [f"* weights bench of {bench.name}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".options {OPTIONS}"]
    lines += sources(bench)
    lines += [".control", "set num_threads=1", "set numdgt=12", f"tran {GRID_PS}p {bench.stop:g}n 0 {GRID_PS / 2:g}p"]
    lines += measures(bench)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run and read

def steps(text: str, bench: Plan) -> dict[tuple[str, str], float]:
    """Top-node step of every plate on both tops, in V; a missing or unreadable one is an error."""
    keys = {f"{plate.lower()}_{side.top.lower()}": (plate, side.top)
            for plate in bench.plates for side in bench.sides}
    found = {}
    for key, value in LINE.findall(text):
        if key not in keys:
            raise ValueError(f"ngspice printed a step of no plate: d_{key}")
        plate, top = keys[key]
        try:
            found[(plate, top)] = float(value)
        except ValueError:
            raise ValueError(f"unreadable step of {plate} on {top}: {value!r}") from None
    wanted = [(plate, side.top) for plate in bench.plates for side in bench.sides]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ValueError(f"ngspice printed no step of {missing[0][0]} on {missing[0][1]}")
    broken = [key for key in wanted if not math.isfinite(found[key])]
    if broken:
        raise ValueError(f"step of {broken[0][0]} on {broken[0][1]} is not finite")
    return found


def weights(found: dict[tuple[str, str], float], bench: Plan) -> tuple[sar.Weights, ...]:
    """Differential weight of each plate: its own top's step less the other top's, per volt."""
    sides = []
    for side in bench.sides:
        other = next(nets for nets in bench.sides if nets is not side)
        values = {}
        for plate in side.msb_bits + side.lsb_bits:
            own, cross = found[(plate, side.top)], found[(plate, other.top)]
            values[plate] = np.array([(own - cross) / sar.VREF])
        sides.append(sar.Weights(values, side))
    for side in sides:
        wrong = [net for net, value in side.values.items() if not value[0] > 0]
        if wrong:
            raise ValueError(f"weight of {wrong[0]} is not positive: {side.values[wrong[0]][0]:g}")
    return tuple(sides)


def simulate(bench: Plan, header: Path, netlist: Path, folder: Path) -> dict[tuple[str, str], float]:
    return steps(command.ngspice(deck(bench, header, netlist), folder, "weights"), bench)


# Weights file

def write(path: Path, sides: tuple[sar.Weights, ...], about: dict) -> None:
    record = dict(about, vref=sar.VREF,
                  sides={side.nets.top: {net: float(value[0]) for net, value in side.values.items()}
                         for side in sides})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def read(path: Path) -> tuple[sar.Weights, ...]:
    """Both sides' weights from a file that this bench wrote."""
    record = json.loads(Path(path).read_text())
    if "sides" not in record:
        raise ValueError(f"{path}: no sides")
    sides = []
    for nets in sar.DAC:
        if nets.top not in record["sides"]:
            raise ValueError(f"{path}: no side {nets.top}")
        values = {net: np.array([float(value)]) for net, value in record["sides"][nets.top].items()}
        side = sar.Weights(values, nets)
        side.gains()
        sides.append(side)
    return tuple(sides)


# Figures

def figures(sides: tuple[sar.Weights, ...]) -> dict[str, float]:
    found = sar.linearity(*sides)
    dnl_code, dnl = found.peak("dnl")
    inl_code, inl = found.peak("inl")
    return {"dnl_peak_lsb": abs(dnl), "dnl_code": dnl_code, "dnl_signed_lsb": dnl,
            "inl_peak_lsb": abs(inl), "inl_code": inl_code, "inl_signed_lsb": inl,
            "lsb_mv": float(found.lsb_v[0]) * 1e3}


def label(environment: dict[str, str]) -> str:
    corner = environment.get("SIGNOFF_CORNER") or "bench"
    seed = environment.get("SIGNOFF_SEED") or ""
    return f"{corner}_sample_{seed}" if seed else corner


def main(argv: list[str] | None = None) -> int:
    arguments = command.arguments("weights", argv, weights={
        "help": "weights file; default build/weights/CORNER[_sample_SEED].json"})
    if arguments is None:
        return 1

    try:
        extracted = extraction.load(Path(arguments.netlist))
        bench = plan(extracted)
        found = simulate(bench, Path(arguments.header), Path(arguments.netlist), Path(arguments.folder))
        sides = weights(found, bench)
        values = figures(sides)
    except (ValueError, RuntimeError) as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1

    name = label(dict(os.environ))
    about = {"generated": "python3 -m hadtile.benches.weights", "run": name,
             "netlist": str(arguments.netlist), **{key: values[key] for key in ("dnl_peak_lsb", "inl_peak_lsb")}}
    target = Path(arguments.weights) if arguments.weights else WEIGHTS_FOLDER / f"{name}.json"
    for path in (target, Path(arguments.folder) / "weights.json"):
        write(path, sides, about)
    return command.report(values)


if __name__ == "__main__":
    sys.exit(main())
