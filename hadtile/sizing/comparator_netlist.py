"""Comparator device table and netlist"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from hadtile import schematics
from hadtile.extraction import number
from hadtile.sizing.junction import DIFFUSION_UM, Switch
from hadtile.spice import statements

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / schematics.BUILD / "comparator.spice"
PORTS = ("CLK", "INP", "INN", "OUTP", "OUTN", "VALID", "VDD", "VSS")


# Device table

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    fingers: int
    width_um: float
    drain: str
    gate: str
    source: str
    body: str
    role: str
    length_um: float = 0.15

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.kind}_01v8"

    def finger(self) -> Switch:
        """One finger with the diffusion that the schematic gives it."""
        area = self.width_um * DIFFUSION_UM
        return Switch(self.width_um, self.length_um, area, 2 * (self.width_um + DIFFUSION_UM), self.model)


DEVICES = (
    Device("MT", "nfet", 2, 2.0, "TAIL", "CLK", "VSS", "VSS", "tail"),
    Device("M1", "nfet", 4, 2.0, "DP", "INP", "TAIL", "VSS", "input +"),
    Device("M2", "nfet", 4, 2.0, "DN", "INN", "TAIL", "VSS", "input -"),
    Device("M3", "nfet", 2, 2.0, "LATCHN", "LATCHP", "DP", "VSS", "NMOS latch"),
    Device("M4", "nfet", 2, 2.0, "LATCHP", "LATCHN", "DN", "VSS", "NMOS latch"),
    Device("M5", "pfet", 2, 1.0, "LATCHN", "LATCHP", "VDD", "VDD", "PMOS latch"),
    Device("M6", "pfet", 2, 1.0, "LATCHP", "LATCHN", "VDD", "VDD", "PMOS latch"),
    Device("M7", "pfet", 1, 1.0, "LATCHN", "CLK", "VDD", "VDD", "latch precharge"),
    Device("M8", "pfet", 1, 1.0, "LATCHP", "CLK", "VDD", "VDD", "latch precharge"),
    Device("M9", "pfet", 1, 1.0, "DP", "CLK", "VDD", "VDD", "input-pair drain precharge"),
    Device("M10", "pfet", 1, 1.0, "DN", "CLK", "VDD", "VDD", "input-pair drain precharge"),
    Device("M11", "pfet", 1, 1.0, "DONE", "LATCHP", "VDD", "VDD", "NAND pull-up"),
    Device("M12", "pfet", 1, 1.0, "DONE", "LATCHN", "VDD", "VDD", "NAND pull-up"),
    Device("M13", "nfet", 1, 1.0, "DONE", "LATCHP", "MID", "VSS", "NAND pull-down"),
    Device("M14", "nfet", 1, 1.0, "MID", "LATCHN", "VSS", "VSS", "NAND pull-down"),
    Device("M15", "nfet", 1, 1.0, "OUTP", "LATCHN", "VSS", "VSS", "OUTP buffer"),
    Device("M16", "nfet", 1, 1.0, "OUTN", "LATCHP", "VSS", "VSS", "OUTN buffer"),
    Device("M17", "pfet", 2, 1.0, "OUTP", "LATCHN", "VDD", "VDD", "OUTP buffer"),
    Device("M18", "pfet", 2, 1.0, "OUTN", "LATCHP", "VDD", "VDD", "OUTN buffer"),
    Device("M19", "nfet", 1, 0.84, "DONEB", "DONE", "VSS", "VSS", "VALID buffer, first stage"),
    Device("M20", "pfet", 1, 0.84, "DONEB", "DONE", "VDD", "VDD", "VALID buffer, first stage"),
    Device("M21", "nfet", 2, 0.84, "VALID", "DONEB", "VSS", "VSS", "VALID buffer, second stage"),
    Device("M22", "pfet", 4, 0.84, "VALID", "DONEB", "VDD", "VDD", "VALID buffer, second stage"),
)
PAIRS = (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M15", "M16"),
         ("M17", "M18"))


def device(name: str) -> Device:
    for entry in DEVICES:
        if entry.name == name:
            return entry
    raise KeyError(f"no device {name} in the comparator")


# Schematic netlist

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    model: str
    parameters: dict


def subcircuit_text(text: str, name: str = "comparator") -> str:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no complete subcircuit {name}")
    return match.group(0)


def variant_lines(text: str) -> list[str]:
    """Statements of the first subcircuit in text: the comparator or a variant of it."""
    match = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if not match:
        raise ValueError("no subcircuit")
    return statements(subcircuit_text(text, match.group(1)))


def read_netlist(path: Path = NETLIST) -> tuple[tuple[str, ...], dict[str, Instance]]:
    """Ports and transistor instances of the comparator subcircuit."""
    text = subcircuit_text(Path(path).read_text())
    ports: tuple[str, ...] = ()
    instances = {}
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = tuple(words[2:])
        elif head == ".ends":
            break
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise ValueError(f"{path}: {words[0]} has {len(positional) - 1} nets, not 4")
            parameters = {}
            for word in words[1 + len(positional):]:
                key, _, value = word.partition("=")
                if not value:
                    raise ValueError(f"{path}: {words[0]} has a garbled parameter {word!r}")
                try:
                    parameters[key.lower()] = number(value)
                except ValueError:
                    parameters[key.lower()] = value
            instances[words[0][1:]] = Instance(words[0], tuple(positional[:4]), positional[4], parameters)
        else:
            raise ValueError(f"{path}: unexpected line in the comparator: {line!r}")
    return ports, instances


def netlist_errors(path: Path = NETLIST) -> list[str]:
    """Every difference between the netlist and the device table."""
    ports, instances = read_netlist(path)
    errors = []
    if ports != PORTS:
        errors.append(f"ports {' '.join(ports)}, not {' '.join(PORTS)}")
    expected = {entry.name: entry for entry in DEVICES}
    errors += [f"{name} is not in the device table" for name in sorted(set(instances) - set(expected))]
    for name, entry in expected.items():
        found = instances.get(name)
        if found is None:
            errors.append(f"{name} is missing")
            continue
        nets = (entry.drain, entry.gate, entry.source, entry.body)
        if found.nets != nets:
            errors.append(f"{name} connects {' '.join(found.nets)}, not {' '.join(nets)}")
        if found.model != entry.model:
            errors.append(f"{name} is a {found.model}, not a {entry.model}")
        wanted = {"w": entry.width_um, "l": entry.length_um, "nf": 1, "mult": entry.fingers, "m": entry.fingers}
        for key, value in wanted.items():
            have = found.parameters.get(key)
            if not isinstance(have, float) or not math.isclose(have, value, rel_tol=1e-9):
                errors.append(f"{name} has {key}={have}, not {value:g}")
    return errors


def check_netlist(path: Path = NETLIST) -> Path:
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing: run make")
    errors = netlist_errors(path)
    if errors:
        raise ValueError(f"{path}: " + "; ".join(errors))
    return Path(path)


def resized(text: str, new_name: str, changes: dict[str, dict[str, float]]) -> str:
    """The comparator subcircuit renamed, with parameters of some devices replaced."""
    lines = []
    for line in variant_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = new_name
        elif words[0][1:] in changes:
            values = changes[words[0][1:]]
            words = [f"{word.partition('=')[0]}={values[word.partition('=')[0].lower()]:g}"
                     if word.partition("=")[0].lower() in values else word for word in words]
        lines.append(" ".join(words))
    return "\n".join(lines)


def half_tail(text: str, new_name: str = "comparator_half_tail") -> str:
    """The tail_half_width case: MT with half its fingers."""
    tail = device("MT")
    if tail.fingers % 2:
        raise ValueError(f"MT has {tail.fingers} fingers, which cannot be halved")
    return resized(text, new_name, {"MT": {"mult": tail.fingers // 2, "m": tail.fingers // 2}})


def finger_width(text: str, names: tuple[str, ...], width_um: float, new_name: str) -> str:
    """Some devices with another finger width, their diffusion scaled as the schematic draws it."""
    changes = {}
    for name in names:
        finger = replace(device(name), width_um=width_um).finger()
        changes[name] = {"w": width_um, "ad": finger.drain_area_um2, "as": finger.drain_area_um2,
                         "pd": finger.drain_perimeter_um, "ps": finger.drain_perimeter_um,
                         "nrd": DIFFUSION_UM / width_um, "nrs": DIFFUSION_UM / width_um}
    return resized(text, new_name, changes)


def without_nand(text: str, new_name: str = "comparator_no_nand") -> str:
    """The comparator without M11 to M14; 1 GOhm keeps DONE at a DC level."""
    lines = [line for line in statements(subcircuit_text(text))
             if line.split()[0] not in ("XM11", "XM12", "XM13", "XM14")]
    lines[0] = lines[0].replace(".subckt comparator ", f".subckt {new_name} ", 1)
    lines.insert(1, "Rno_nand DONE VSS 1G")
    return "\n".join(lines)


def probed(text: str, names: tuple[str, ...], new_name: str = "comparator_probe") -> str:
    """The comparator with a series source on the gate of some devices, set by parameters dNAME.

    A source in series with the gate moves the device's threshold by its value,
    which is how the deterministic offset sensitivities are found.
    """
    lines = []
    for line in variant_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = new_name
            words += [f"d{name}=0" for name in names]
        elif words[0][1:] in names:
            name = words[0][1:]
            lines.append(f"Vprobe_{name} probe_{name} {words[2]} dc {{d{name}}}")
            words[2] = f"probe_{name}"
        lines.append(" ".join(words))
    missing = [name for name in names if not any(line.startswith(f"Vprobe_{name} ") for line in lines)]
    if missing:
        raise ValueError(f"no device {', '.join(missing)} in the comparator")
    return "\n".join(lines)
