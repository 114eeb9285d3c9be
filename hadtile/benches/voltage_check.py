"""Device terminal voltages"""

from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from hadtile.benches.waveforms import Waves

MOS_TERMINALS = ("d", "g", "s", "b")
MIM_TERMINALS = ("top", "bottom")
MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_", re.I)
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.I)
# Dot commands that add no device
QUIET = {".param", ".option", ".options", ".end"}
SUBSTRATE = "0"


@dataclass(frozen=True)
class Device:
    """One device of a bench, its terminals named by the bench node that each sits on."""

    name: str
    kind: str
    nodes: tuple[str, ...]
    case: str = ""

    @property
    def terminals(self) -> tuple[str, ...]:
        return MIM_TERMINALS if self.kind == "mim" else MOS_TERMINALS

    def node(self, terminal: str) -> str:
        return self.nodes[self.terminals.index(terminal)]


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    lines: tuple[tuple[str, ...], ...]


@dataclass(frozen=True)
class Peak:
    """The largest value of one kind of stress over a device's terminals and time."""

    value: float
    device: str
    terminals: str
    case: str
    time_s: float

    def describe(self) -> str:
        return f"{self.value:.4f} V on {self.device} ({self.terminals}), case {self.case}, " \
               f"at {self.time_s * 1e9:.3f} ns"


# Netlist

def statements(path: Path) -> list[tuple[str, ...]]:
    """Words of every statement, continuation lines joined and comments dropped."""
    joined: list[str] = []
    for line in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [tuple(line.split()) for line in joined]


def subcircuits(path: Path) -> dict[str, Subcircuit]:
    found: dict[str, Subcircuit] = {}
    current: list | None = None
    for words in statements(path):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {words[1]} inside {current[0]}")
            if len(words) < 3:
                raise ValueError(f"{path}: subcircuit without ports: {' '.join(words)}")
            current = [words[1], tuple(word for word in words[2:] if "=" not in word), []]
        elif head == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subcircuit")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(words)
        elif head not in QUIET:
            raise ValueError(f"{path}: statement outside a subcircuit: {' '.join(words)}")
    if current is not None:
        raise ValueError(f"{path}: subcircuit {current[0]} has no .ends")
    return found


def flatten(cells: dict[str, Subcircuit], cell: str, prefix: str, nodes: dict[str, str],
            case: str = "") -> list[Device]:
    """Every MOS and MiM under one instance, its terminals on bench nodes.

    prefix is the instance's path as ngspice names it (xsw, xsw.x1), and nodes
    maps each port to its bench node. Inner nets become prefix.net.
    """
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    circuit = cells[cell]
    if set(nodes) != set(circuit.ports):
        raise ValueError(f"{cell} has ports {', '.join(circuit.ports)}, the bench ties {', '.join(nodes)}")

    def bench_node(net: str) -> str:
        return nodes[net] if net in nodes else f"{prefix}.{net}".lower()

    devices = []
    for words in circuit.lines:
        head = words[0][0].lower()
        place = " ".join(words)
        if head in "cr":
            continue
        if words[0].lower().startswith(".") and words[0].lower() in QUIET:
            continue
        positional = [word for word in words if "=" not in word]
        if head == "m":
            model, terminals = positional[5] if len(positional) > 5 else "", positional[1:5]
        elif head == "x":
            model, terminals = positional[-1], positional[1:-1]
        else:
            raise ValueError(f"{cell}: unknown element: {place}")
        name = f"{prefix}.{words[0]}"
        if head == "x" and model in cells:
            inner = cells[model]
            if len(terminals) != len(inner.ports):
                raise ValueError(f"{cell}: {words[0]} ties {len(terminals)} nets to {len(inner.ports)} ports")
            devices += flatten(cells, model, name.lower(),
                               {port: bench_node(net) for port, net in zip(inner.ports, terminals)}, case)
        elif MOS_MODEL.match(model):
            if len(terminals) != 4:
                raise ValueError(f"{cell}: MOS without four terminals: {place}")
            kind = "nmos" if MOS_MODEL.match(model).group(1).lower() == "n" else "pmos"
            devices.append(Device(name, kind, tuple(bench_node(net) for net in terminals), case))
        elif MIM_MODEL.match(model):
            if len(terminals) != 2:
                raise ValueError(f"{cell}: MiM without two terminals: {place}")
            devices.append(Device(name, "mim", tuple(bench_node(net) for net in terminals), case))
        else:
            raise ValueError(f"{cell}: unknown device model {model!r}: {place}")
    return devices


def devices(path: Path, cell: str, instance: str, nodes: dict[str, str], case: str = "") -> list[Device]:
    """The devices of one instance of a cell read from its netlist; a cell without any is an error."""
    found = flatten(subcircuits(path), cell, instance.lower(), nodes, case)
    if not found:
        raise ValueError(f"{path}: {cell} holds no MOS or MiM device")
    return found


def isolated_wells(found: list[Device], deep_wells: dict[str, str], nodes: dict[str, str]) -> list[Device]:
    """One junction from each isolated p-well to its deep n-well, for the nfets of one instance.

    deep_wells maps a p-well's body node to the node of its deep n-well, both
    as the bench names them. Every nfet body off the substrate must sit in one
    of them, and every declared p-well must hold an nfet.
    """
    bodies = {device.node("b") for device in found if device.kind == "nmos"} - {SUBSTRATE}
    wells = {nodes.get(body, body): nodes.get(well, well) for body, well in deep_wells.items()}
    undeclared = sorted(bodies - set(wells))
    if undeclared:
        raise ValueError(f"nfet body on {', '.join(undeclared)} without a declared deep n-well")
    empty = sorted(set(wells) - bodies)
    if empty:
        raise ValueError(f"declared p-well {', '.join(empty)} holds no nfet")
    cases = {device.case for device in found}
    if len(cases) != 1:
        raise ValueError("isolated wells are found one instance at a time")
    case = cases.pop()
    return [Device(f"{body} pwell", "pwell", (body, well), case) for body, well in sorted(wells.items())]


def wells(found: list[Device]) -> list[Device]:
    """One n-well for every distinct PMOS body node, with the substrate as its second terminal."""
    bodies = sorted({(device.case, device.node("b")) for device in found if device.kind == "pmos"})
    return [Device(f"nwell {body}", "nwell", (body, SUBSTRATE), case) for case, body in bodies]


# Stress

def terminal_stress(device: Device, waves: Waves) -> tuple[np.ndarray, str]:
    """The largest voltage between any two terminals at every time, and the pair of the peak."""
    pairs = list(combinations(device.terminals, 2))
    values = np.array([np.abs(waves.voltage(device.node(first)) - waves.voltage(device.node(second)))
                       for first, second in pairs])
    at = np.unravel_index(np.argmax(values), values.shape)
    return values.max(axis=0), "-".join(pairs[at[0]])


def forward_stress(device: Device, waves: Waves) -> tuple[np.ndarray, str]:
    """The largest forward bias of the device's junctions at every time, and the junction of the peak."""
    if device.kind == "mim":
        raise ValueError(f"{device.name} has no junction")
    if device.kind == "nwell":
        well, substrate = (waves.voltage(node) for node in device.nodes)
        return substrate - well, "substrate-nwell"
    if device.kind == "pwell":
        body, well = (waves.voltage(node) for node in device.nodes)
        return body - well, "pwell-dnwell"
    # an nfet's junctions conduct when the body is above drain or source, a pfet's when below
    body = waves.voltage(device.node("b"))
    sign = 1.0 if device.kind == "nmos" else -1.0
    values = np.array([sign * (body - waves.voltage(device.node(terminal))) for terminal in ("d", "s")])
    labels = ("b-d", "b-s") if device.kind == "nmos" else ("d-b", "s-b")
    at = np.unravel_index(np.argmax(values), values.shape)
    return values.max(axis=0), labels[at[0]]


def peak(device: Device, waves: Waves, stress) -> Peak:
    values, terminals = stress(device, waves)
    at = int(np.argmax(values))
    return Peak(float(values[at]), device.name, terminals, device.case, float(waves.time[at]))


def worst(peaks: list[Peak]) -> Peak:
    """The largest peak; ties go to the first device in name order, so the order of the list does not matter."""
    if not peaks:
        raise ValueError("no device to judge")
    return max(sorted(peaks, key=lambda item: (item.case, item.device)), key=lambda item: item.value)


def check(found: list[Device], waves: Waves) -> dict[str, Peak]:
    """The worst terminal voltage over every device and the worst forward bias over every junction."""
    if not found:
        raise ValueError("no device to judge")
    junctions = [device for device in found if device.kind in ("nmos", "pmos", "pwell")] + wells(found)
    terminals = [device for device in found if device.kind in ("nmos", "pmos", "mim")]
    result = {"terminal": worst([peak(device, waves, terminal_stress) for device in terminals])}
    if junctions:
        result["forward"] = worst([peak(device, waves, forward_stress) for device in junctions])
    return result
