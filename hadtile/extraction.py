"""Capacitance between nets of an extracted netlist"""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from hadtile import kit
from hadtile.devices import MIM_MODEL

UNIT_HAND_FF = 9.25

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    unit = match.group(2).lower()
    if unit.startswith("meg"):
        return value * 1e6
    if unit:
        if unit[0] not in SUFFIX:
            raise ValueError(f"unknown unit in {text!r}")
        value *= SUFFIX[unit[0]]
    return value


def mim_parameters(corner: str = "nom") -> tuple[float, float]:
    """Area capacitance (F/um2) and edge growth (um) of the kit's MiM model."""
    path = kit.kit_file("combined", "continuous", f"parameters_cap_{corner}.spice")
    found = kit.spice_assignments(path.read_text())
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if key not in found:
            raise ValueError(f"{path}: no {key} found")
        values[key] = kit.evaluate(found[key], kit.KitParameters({}))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_farads(width_um: float, length_um: float, corner: str = "nom") -> float:
    area, growth = mim_parameters(corner)
    return area * (width_um + growth) * (length_um + growth)


@dataclass(frozen=True)
class Mim:
    top: str
    bottom: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    parameters: dict[str, float]


@dataclass
class Extraction:
    """Ports, capacitance between nets (MiM devices included), and the devices."""

    ports: list[str]
    pairs: dict[tuple[str, str], float]
    name: str = ""
    mims: list[Mim] = field(default_factory=list)
    transistors: list[Mos] = field(default_factory=list)


def _device_line(path: Path, line: str, words: list[str], model: str) -> tuple[list[str], dict[str, float]]:
    nodes = words[1:words.index(model)]
    values = {}
    for word in words[words.index(model) + 1:]:
        if "=" not in word:
            raise ValueError(f"{path}: garbled device line: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
    return nodes, values


def load(path: Path) -> Extraction:
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    result = Extraction([], defaultdict(float))
    ended = False
    for line in lines:
        words = line.split()
        # drop inline comments such as Magic's "$ **FLOATING"
        comment = [index for index, word in enumerate(words) if word.startswith("$")]
        if comment:
            words = words[:comment[0]]
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        mos = next((word for word in words[1:] if word in MOS_MODELS), None)
        if head == ".subckt":
            result.name = words[1] if len(words) > 1 else ""
            result.ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head[0] == "c":
            if len(words) < 4:
                raise ValueError(f"{path}: garbled capacitor line: {line}")
            result.pairs[tuple(sorted(words[1:3]))] += number(words[3])
        elif head[0] in "xm" and mos:
            nodes, values = _device_line(path, line, words, mos)
            if len(nodes) != 4 or "w" not in values or "l" not in values:
                raise ValueError(f"{path}: garbled MOS line: {line}")
            result.transistors.append(Mos(words[0], mos, *nodes, values))
        elif head[0] == "x":
            if MIM_MODEL not in words:
                raise ValueError(f"{path}: unexpected device: {line}")
            nodes, values = _device_line(path, line, words, MIM_MODEL)
            if len(nodes) != 2 or "w" not in values or "l" not in values:
                raise ValueError(f"{path}: garbled MiM line: {line}")
            result.mims.append(Mim(nodes[0], nodes[1], values["w"], values["l"]))
            result.pairs[tuple(sorted(nodes))] += mim_farads(values["w"], values["l"])
        elif head[0] == "r":
            continue
        else:
            raise ValueError(f"{path}: unparsed line: {line}")
    if not result.ports or not ended:
        raise ValueError(f"{path}: no complete subcircuit")
    result.pairs = dict(result.pairs)
    return result


def read(path: Path) -> tuple[list[str], dict[tuple[str, str], float]]:
    """Ports and the capacitance between every pair of nets, MiM devices included.

    MOS devices are kept apart, in load(path).transistors.
    """
    extracted = load(path)
    return extracted.ports, extracted.pairs


def between(pairs: dict[tuple[str, str], float], first: str, second: str) -> float:
    return pairs.get(tuple(sorted((first, second))), 0.0)


def bit_table(path: Path, units: dict[str, tuple[str, int]]) -> list[dict]:
    """Each bottom net's capacitance to its own top node and to the others, in fF."""
    ports, pairs = read(path)
    tops = sorted({top for top, _ in units.values()})
    rows = []
    for net, (top, count) in units.items():
        if net not in ports:
            raise ValueError(f"{path}: no port {net}")
        own = between(pairs, net, top) * 1e15
        hand = count * UNIT_HAND_FF
        rows.append({
            "net": net, "top": top, "units": count,
            "extracted_fF": own, "hand_fF": hand,
            "error_pct": 100.0 * (own - hand) / hand,
            "cross_fF": {other: between(pairs, net, other) * 1e15 for other in tops if other != top},
        })
    return rows


def ratio_table(path: Path, units: dict[str, tuple[str, int]]) -> tuple[list[dict], float]:
    """Each bit against its units times the mean unit of all bits, and that mean in fF."""
    if not units or any(count < 1 for _, count in units.values()):
        raise ValueError(f"{path}: every bit needs at least one unit")
    rows = bit_table(path, units)
    mean = sum(row["extracted_fF"] for row in rows) / sum(row["units"] for row in rows)
    for row in rows:
        row["ideal_fF"] = row["units"] * mean
        row["ratio_pct"] = 100.0 * (row["extracted_fF"] / row["ideal_fF"] - 1.0)
        row["error_units"] = (row["extracted_fF"] - row["ideal_fF"]) / mean
    return rows, mean


def worst_ratio(rows: list[dict]) -> dict:
    return max(rows, key=lambda row: abs(row["ratio_pct"]))


def print_ratios(path: Path, units: dict[str, tuple[str, int]]) -> None:
    rows, mean = ratio_table(path, units)
    print(f"mean unit {mean:.4f} fF")
    print(f"{'net':6} {'units':>5} {'extracted fF':>13} {'units x mean':>13} {'ratio error %':>14} "
          f"{'error units':>12}")
    for row in rows:
        print(f"{row['net']:6} {row['units']:5d} {row['extracted_fF']:13.3f} "
              f"{row['ideal_fF']:13.3f} {row['ratio_pct']:14.3f} {row['error_units']:12.4f}")
    worst = worst_ratio(rows)
    print(f"worst ratio error {worst['ratio_pct']:+.3f} % ({worst['net']})")


def main(argv: list[str] | None = None) -> int:
    from hadtile.primitives import capacitors

    parser = argparse.ArgumentParser(description="Bit capacitances of an extracted capacitor array")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--array", choices=["bridge7", "binary6"], default="bridge7")
    args = parser.parse_args(argv)
    if args.array == "binary6":
        print_ratios(args.netlist, capacitors.binary_units())
        return 0
    rows = bit_table(args.netlist, capacitors.bridge_units())
    print(f"{'net':6} {'top':7} {'units':>5} {'extracted fF':>13} {'hand fF':>8} {'error %':>8}  cross fF")
    for row in rows:
        cross = " ".join(f"{net}={value:.3f}" for net, value in row["cross_fF"].items())
        print(f"{row['net']:6} {row['top']:7} {row['units']:5d} {row['extracted_fF']:13.3f} "
              f"{row['hand_fF']:8.2f} {row['error_pct']:8.2f}  {cross}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
