"""Comparator hand sizing"""

from __future__ import annotations

import argparse
import functools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from statistics import NormalDist

import numpy as np

from hadtile import schematics, spice
from hadtile.kit import model_card
from hadtile.markdown import relative, table
from hadtile.sizing.capacitor import BOLTZMANN
from hadtile.sizing.junction import DIFFUSION_UM, Switch, drain_capacitance
from hadtile.spice import NOISE_KELVIN, SEED, TT, TT_MM, SS_COLD, Bench, Corner, fet_header, result_line
from hadtile.extraction import number
from hadtile.kit import evaluate, kit_file, kit_parameters, spice_assignments

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "comparator_sizing.md"
NETLIST = ROOT / schematics.BUILD / "comparator.spice"
SS_HOT = Corner("ss_hot", "ss", "high", 85.0)

PORTS = ("CLK", "INP", "INN", "OUTP", "OUTN", "VALID", "VDD", "VSS")
VDD = 1.8
VCM_LOW = 0.9
VCM_HIGH = 0.957
LSB_V = 12.83e-3
EPSILON_0 = 8.8541878128e-12
GAMMA = 1.0

# Budgets
NOISE_TARGET_V = 1.6e-3
NOISE_STRETCH_LSB = 0.25
SHIFT_LIMIT_LSB = 0.1
SAMPLE_RATE = 20e6
POWER_BUDGET_W = 60e-6
ENERGY_BUDGET_J = 0.36e-12
KICKBACK_BUDGET_LSB = 0.03

# Timing plan: first strobe, then eight slots of a decision and the loop delay
CONVERSION_LIMIT_NS = 45.0
CONVERSION_TARGET_NS = 38.0
DECISIONS = 8
FIRST_STROBE_NS = 1.5
SLOT_NS = 4.5
PLAN_DECISION_NS = 0.8
LOOP_DELAY_NS = SLOT_NS - PLAN_DECISION_NS

# Bench loads and clock: one flip-flop input on each output, the SAR clock on VALID
OUTPUT_LOAD_F = 2e-15
VALID_LOAD_F = 5e-15
# MSB node of the dac as tracking ends, from the report Capacitor DAC sizing
DAC_NODE_F = 176.875e-15
CLOCK_DELAY_NS = 0.5
CLOCK_HIGH_NS = 1.5
INDUCTOR_H = 1e6

SAMPLES = 30
SEED = 1
SCURVE_STROBES = 120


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
    Device("M3", "nfet", 2, 2.0, "OUTN", "OUTP", "DP", "VSS", "NMOS latch"),
    Device("M4", "nfet", 2, 2.0, "OUTP", "OUTN", "DN", "VSS", "NMOS latch"),
    Device("M5", "pfet", 2, 1.0, "OUTN", "OUTP", "VDD", "VDD", "PMOS latch"),
    Device("M6", "pfet", 2, 1.0, "OUTP", "OUTN", "VDD", "VDD", "PMOS latch"),
    Device("M7", "pfet", 1, 1.0, "OUTN", "CLK", "VDD", "VDD", "output precharge"),
    Device("M8", "pfet", 1, 1.0, "OUTP", "CLK", "VDD", "VDD", "output precharge"),
    Device("M9", "pfet", 1, 1.0, "DP", "CLK", "VDD", "VDD", "input-pair drain precharge"),
    Device("M10", "pfet", 1, 1.0, "DN", "CLK", "VDD", "VDD", "input-pair drain precharge"),
    Device("M11", "pfet", 1, 1.0, "VALID", "OUTP", "VDD", "VDD", "NAND pull-up"),
    Device("M12", "pfet", 1, 1.0, "VALID", "OUTN", "VDD", "VDD", "NAND pull-up"),
    Device("M13", "nfet", 1, 1.0, "VALID", "OUTP", "MID", "VSS", "NAND pull-down"),
    Device("M14", "nfet", 1, 1.0, "MID", "OUTN", "VSS", "VSS", "NAND pull-down"),
)
PAIRS = (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"))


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


def statements(text: str) -> list[str]:
    """SPICE lines with their continuations joined, comments dropped."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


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
    """The comparator without M11 to M14; 1 GOhm keeps VALID at a DC level."""
    lines = [line for line in statements(subcircuit_text(text))
             if line.split()[0] not in ("XM11", "XM12", "XM13", "XM14")]
    lines[0] = lines[0].replace(".subckt comparator ", f".subckt {new_name} ", 1)
    lines.insert(1, "Rno_nand VALID VSS 1G")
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


# Process kit

@functools.cache
def model_subcircuit(model: str) -> tuple[dict[str, str], str]:
    """Parameter expressions of a kit MOS subcircuit and its delvto expression."""
    path = kit_file("combined", "continuous", "models_fet.spice")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s[^\n]*", text, re.M)
    if not start:
        raise ValueError(f"{path}: no subcircuit {model}")
    body = text[start.end():text.index("\n.model", start.end())]
    assignments = spice_assignments(body)
    delvto = re.search(r"delvto\s*=\s*\{([^}]*)\}", " ".join(statements(body)))
    if not delvto:
        raise ValueError(f"{path}: {model} has no delvto")
    return assignments, delvto.group(1)


class Scope(dict):
    """Names of an expression, with the kit's parameters behind them."""

    def __init__(self, values: dict, fallback: dict):
        super().__init__(values)
        self.fallback = fallback

    def __missing__(self, name: str):
        return self.fallback[name]


def threshold_shift(entry: Device, draw: float, process: str = "tt") -> float:
    """delvto of one device as the kit computes it, with its mismatch draw set to draw."""
    assignments, delvto = model_subcircuit(entry.model)
    values = {"l": entry.length_um, "w": entry.width_um, "mult": float(entry.fingers), "nf": 1.0,
              "MC_MM_SWITCH": 1.0, "mismatch_factor": 1.0, "AGAUSS": lambda *args: draw}
    scope = Scope(values, kit_parameters(process))
    for name, expression in assignments.items():
        if name not in values and "{" in expression:
            scope[name] = evaluate(expression, scope)
    return evaluate(delvto, scope)


def threshold_sigma(entry: Device) -> float:
    """Sigma of one device's threshold from the kit's mismatch model, in V."""
    return threshold_shift(entry, 1.0) - threshold_shift(entry, 0.0)


def pair_sigma(name: str) -> float:
    """Sigma of the threshold difference of a matched pair."""
    return math.sqrt(2) * threshold_sigma(device(name))


# Node capacitance

def oxide_capacitance(entry: Device, process: str = "tt") -> float:
    card = model_card(entry.model, entry.width_um, entry.length_um, process)
    return card["epsrox"] * EPSILON_0 / card["toxe"]


def junction(entry: Device, reverse_v: float, process: str = "tt", celsius: float = TT.celsius) -> float:
    """Junction and overlap of one drain or source of every finger, in F."""
    return entry.fingers * drain_capacitance(entry.finger(), max(reverse_v, 0.0), process, celsius)["total"]


def gate(entry: Device, on: bool, process: str = "tt") -> float:
    """Overlaps to drain and source of every finger, and two thirds of the channel when on, in F."""
    card = model_card(entry.model, entry.width_um, entry.length_um, process)
    width = entry.width_um * 1e-6 - 2 * card.get("dwc", 0.0)
    length = entry.length_um * 1e-6 - 2 * card.get("dlc", 0.0)
    overlap = (card["cgso"] + card["cgdo"] + 2 * card.get("cf", 0.0)) * width
    channel = 2 / 3 * oxide_capacitance(entry, process) * width * length if on else 0.0
    return entry.fingers * (overlap + channel)


def node_capacitance(node: str, volts: dict[str, float], on: set[str], load: float = 0.0,
                     process: str = "tt") -> dict[str, float]:
    """Every device terminal on a node, by device name, in F."""
    parts: dict[str, float] = {}
    for entry in DEVICES:
        value = 0.0
        for terminal in (entry.drain, entry.source):
            if terminal == node:
                value += junction(entry, abs(volts[node] - volts[entry.body]), process)
        if entry.gate == node:
            value += gate(entry, entry.name in on, process)
        if value:
            parts[entry.name] = value
    if not parts:
        raise ValueError(f"no device touches {node}")
    if load:
        parts["load"] = load
    return parts


def swing_volts(drop: float) -> dict[str, float]:
    """Node voltages half way through the integration: DP and DN down by half the drop."""
    return {"VDD": VDD, "VSS": 0.0, "DP": VDD - drop / 2, "DN": VDD - drop / 2, "OUTP": VDD, "OUTN": VDD,
            "TAIL": 0.0, "MID": 0.0, "VALID": 0.0}


def switching_volts() -> dict[str, float]:
    """Mid-swing voltages, for the charge each node takes from VDD in a cycle."""
    return {"VDD": VDD, "VSS": 0.0, "DP": VDD / 2, "DN": VDD / 2, "OUTP": VDD / 2, "OUTN": VDD / 2,
            "TAIL": 0.0, "MID": VDD / 2, "VALID": VDD / 2}


def drain_node(drop: float) -> dict[str, float]:
    """Capacitance of DP while it integrates: nothing on it conducts but M1."""
    return node_capacitance("DP", swing_volts(drop), set())


# Benches

def comparator(tag: str, subckt: str = "comparator", parameters: str = "") -> str:
    nets = " ".join(f"{tag}{port.lower()}" if port != "VSS" else "0" for port in PORTS)
    return f"X{tag} {nets} {subckt} {parameters}".rstrip()


def inner(tag: str, name: str, parameter: str) -> str:
    """An inner device's parameter: each device is one instance with m = fingers, so the values are its total."""
    kind = device(name).model
    return f"@m.x{tag}.x{name.lower()}.m{kind}[{parameter}]"


def supplies(tag: str, vcm: float) -> list[str]:
    return [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {vcm:g}"]


def differential(tag: str, source: str) -> list[str]:
    """Inputs at the common mode plus and minus half of the voltage of node source."""
    return [f"E{tag}p {tag}inp {tag}cm {source} 0 0.5", f"E{tag}n {tag}inn {tag}cm {source} 0 -0.5"]


def static_bench(tag: str, vcm: float) -> Bench:
    """CLK high, both inputs at vcm, DP, DN and both outputs held at VDD through inductors.

    This is the start of the integration: the input pair conducts into its
    drains, and nothing else on them does. The inductors hold the DC point and
    are open for every frequency of the noise band, so they add no noise.
    """
    netlist = supplies(tag, vcm) + [f"V{tag}clk {tag}clk 0 {VDD:g}", f"V{tag}d {tag}d 0 dc 0 ac 1"]
    netlist += differential(tag, f"{tag}d") + [comparator(tag)]
    netlist += [f"L{tag}{node} x{tag}.{node} {tag}vdd {INDUCTOR_H:g}" for node in ("dp", "dn")]
    netlist += [f"L{tag}{node} {tag}{node} {tag}vdd {INDUCTOR_H:g}" for node in ("outp", "outn")]
    values = {"id": inner(tag, "M1", "id"), "gm": inner(tag, "M1", "gm"), "gds": inner(tag, "M1", "gds"),
              "vth1": inner(tag, "M1", "vth"), "vth5": inner(tag, "M5", "vth"), "tail": f"v(x{tag}.tail)"}
    control = ["op"]
    keys = []
    for key, vector in values.items():
        control += [f"let {tag}_{key} = {vector}", result_line(f"{tag}_{key}", f"{tag}_{key}")]
        keys.append(f"{tag}_{key}")
    return Bench(f"integration at VCM {vcm:g} V", netlist, control, keys)


def balanced_bench(tag: str, vcm: float) -> Bench:
    """CLK high and both inputs at vcm with nothing held: the DC point is the latch's balanced point."""
    netlist = supplies(tag, vcm) + [f"V{tag}clk {tag}clk 0 {VDD:g}", f"V{tag}d {tag}d 0 dc 0 ac 1"]
    netlist += differential(tag, f"{tag}d") + [comparator(tag)]
    values = {"vds": inner(tag, "M1", "vds"), "gm": inner(tag, "M1", "gm")}
    control = []
    for key, vector in values.items():
        control += [f"let {tag}_{key} = {vector}", result_line(f"{tag}_{key}", f"{tag}_{key}")]
    control += [f"noise v({tag}outp, {tag}outn) V{tag}d dec 20 1k $noise_band",
                result_line(f"{tag}_noise", "inoise_total")]
    return Bench(f"balanced latch at VCM {vcm:g} V", netlist, control, [f"{tag}_vds", f"{tag}_gm", f"{tag}_noise"])


def latch_threshold_bench(tag: str = "vt") -> Bench:
    """M3 alone with gate and drain at VDD and its source at VDD/2, near where it starts to conduct."""
    latch = device("M3")
    netlist = [f"V{tag}dd {tag}dd 0 {VDD:g}", f"V{tag}s {tag}s 0 {VDD / 2:g}",
               f"X{tag} {tag}dd {tag}dd {tag}s 0 {latch.model} L={latch.length_um:g} W={latch.width_um:g} nf=1 "
               f"mult={latch.fingers} m={latch.fingers}"]
    control = ["op", f"let {tag}_vth = @m.x{tag}.m{latch.model}[vth]", result_line(f"{tag}_vth", f"{tag}_vth"),
               f'set latch_threshold = "$&{tag}_vth"']
    return Bench("NMOS latch threshold", netlist, control, [f"{tag}_vth"])


def noise_bench(tag: str, vcm: float) -> Bench:
    """.noise of the static case, DP - DN over the band that the simulated integration time sets."""
    control = [f"noise v(x{tag}.dp, x{tag}.dn) V{tag}d dec 20 1k $noise_band",
               result_line(f"{tag}_noise", "inoise_total"),
               "setplot previous", f"let {tag}_edge = length(inoise_spectrum) - 1",
               f"let {tag}_white = inoise_spectrum[{tag}_edge]", result_line(f"{tag}_white", f"{tag}_white")]
    return Bench(f".noise at VCM {vcm:g} V", [], control, [f"{tag}_noise", f"{tag}_white"])


def clock(tag: str, cycles: int, period_ns: float = SLOT_NS, high_ns: float = CLOCK_HIGH_NS,
          delay_ns: float = CLOCK_DELAY_NS) -> str:
    return f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} {delay_ns:g}n 20p 20p {high_ns:g}n {period_ns:g}n {cycles})"


def timing_bench(tag: str, vin: float, subckt: str = "comparator", integration: bool = False) -> Bench:
    """Three strobes at a fixed input; the second is measured, after a full cycle from the DC point.

    With integration set, the time DP takes to fall by the latch threshold is
    measured too, and it sets the band of the noise benches that follow.
    """
    netlist = supplies(tag, VCM_LOW) + [clock(tag, 3), f"V{tag}in {tag}in 0 {vin:g}"]
    netlist += differential(tag, f"{tag}in") + [comparator(tag, subckt)]
    netlist += [f"C{tag}p {tag}outp 0 {OUTPUT_LOAD_F:g}", f"C{tag}n {tag}outn 0 {OUTPUT_LOAD_F:g}",
                f"C{tag}v {tag}valid 0 {VALID_LOAD_F:g}"]
    stop = CLOCK_DELAY_NS + 2 * SLOT_NS
    control = [f"tran 5p {stop:g}n",
               f"meas tran {tag}_strobe when v({tag}clk)={VDD / 2:g} rise=2",
               f"meas tran {tag}_valid when v({tag}valid)={VDD / 2:g} rise=2",
               f"let {tag}_decision = {tag}_valid - {tag}_strobe",
               f"let {tag}_at = {tag}_strobe + {CLOCK_HIGH_NS - 0.1:g}n",
               f"let {tag}_out = v({tag}outp) - v({tag}outn)",
               f"meas tran {tag}_sense find {tag}_out at=$&{tag}_at",
               f"let {tag}_from = {tag}_strobe - 0.1n",
               f"let {tag}_to = {tag}_from + {SLOT_NS:g}n",
               f"meas tran {tag}_charge integ i(V{tag}vdd) from=$&{tag}_from to=$&{tag}_to",
               f"let {tag}_energy = -{tag}_charge * {VDD:g}",
               f"meas tran {tag}_tail find v(x{tag}.tail) at=$&{tag}_from"]
    keys = [f"{tag}_decision", f"{tag}_sense", f"{tag}_energy", f"{tag}_tail"]
    if integration:
        control += [f"let {tag}_upper = {VDD:g} - 0.1 * $latch_threshold",
                    f"let {tag}_lower = {VDD:g} - $latch_threshold",
                    f"meas tran {tag}_start when v(x{tag}.dp)=$&{tag}_upper fall=2",
                    f"meas tran {tag}_end when v(x{tag}.dp)=$&{tag}_lower fall=2",
                    f"let {tag}_integration = ({tag}_end - {tag}_start) / 0.9",
                    f"let {tag}_band = 0.5 / {tag}_integration",
                    f'set noise_band = "$&{tag}_band"']
        keys += [f"{tag}_integration", f"{tag}_band"]
    control += [result_line(key, key) for key in keys]
    return Bench(f"decision of {subckt} at {vin * 1e3:.3f} mV", netlist, control, keys)


def kickback_bench(tag: str, vin: float) -> Bench:
    """The inputs on the DAC's MSB node capacitance, floating; three strobes.

    1 TOhm to the set levels gives the DC point and leaves the nodes floating
    for the run.
    """
    netlist = supplies(tag, VCM_LOW) + [clock(tag, 3)]
    for side, level in (("p", VCM_LOW + vin / 2), ("n", VCM_LOW - vin / 2)):
        netlist += [f"V{tag}set{side} {tag}set{side} 0 {level:g}", f"R{tag}{side} {tag}in{side} {tag}set{side} 1T",
                    f"C{tag}{side} {tag}in{side} 0 {DAC_NODE_F:g}"]
    netlist += [comparator(tag)]
    netlist += [f"C{tag}op {tag}outp 0 {OUTPUT_LOAD_F:g}", f"C{tag}on {tag}outn 0 {OUTPUT_LOAD_F:g}",
                f"C{tag}v {tag}valid 0 {VALID_LOAD_F:g}"]
    stop = CLOCK_DELAY_NS + 2 * SLOT_NS + 0.2
    control = [f"tran 5p {stop:g}n", f"let {tag}_in = v({tag}inp) - v({tag}inn)"]
    for index in (2, 3):
        control += [f"meas tran {tag}_strobe{index} when v({tag}clk)={VDD / 2:g} rise={index}",
                    f"let {tag}_before{index} = {tag}_strobe{index} - 0.05n",
                    f"meas tran {tag}_diff{index} find {tag}_in at=$&{tag}_before{index}",
                    f"meas tran {tag}_cm{index} find v({tag}inp) at=$&{tag}_before{index}"]
    control += [f"let {tag}_held = {tag}_strobe2 + {CLOCK_HIGH_NS - 0.1:g}n",
                f"meas tran {tag}_cmheld find v({tag}inp) at=$&{tag}_held",
                f"meas tran {tag}_diffheld find {tag}_in at=$&{tag}_held",
                f"let {tag}_left = {tag}_diff3 - {tag}_diff2",
                f"let {tag}_cmkick = {tag}_cmheld - {tag}_cm2",
                f"let {tag}_diffkick = {tag}_diffheld - {tag}_diff2"]
    keys = [f"{tag}_left", f"{tag}_cmkick", f"{tag}_diffkick", f"{tag}_diff2"]
    control += [result_line(key, key) for key in keys]
    return Bench("kickback onto the DAC", netlist, control, keys)


def bisection(tag: str, count: int, centre: str, half: float, steps: int, stop_ns: float) -> list[str]:
    """Control lines that find every comparator's threshold at once by bisection of its input.

    The bracket of comparator k is {centre}[k] +- half; the result is left in {tag}_found.
    Every step is one transient of all comparators from their DC point with CLK low.
    """
    lines = ["setplot const", f"let {tag}_low = {centre} - {half:g}", f"let {tag}_high = {centre} + {half:g}",
             f"let {tag}_out = vector({count}) * 0", f"repeat {steps}", f"let {tag}_mid = ({tag}_low + {tag}_high) / 2"]
    for index in range(count):
        lines += [f"let {tag}_plus = {tag}_mid[{index}] / 2", f"let {tag}_minus = -{tag}_mid[{index}] / 2",
                  f"alter V{tag}p{index} dc = $&{tag}_plus", f"alter V{tag}n{index} dc = $&{tag}_minus"]
    lines += [f"tran 10p {stop_ns:g}n", f"let {tag}_last = length(time) - 1"]
    lines += [f"let {tag}_out[{index}] = v({tag}{index}outp)[{tag}_last] - v({tag}{index}outn)[{tag}_last]"
              for index in range(count)]
    lines += ["setplot const", "destroy all",
              f"let {tag}_up = {tag}_out gt 0",
              f"let {tag}_high = {tag}_up * {tag}_mid + (1 - {tag}_up) * {tag}_high",
              f"let {tag}_low = {tag}_up * {tag}_low + (1 - {tag}_up) * {tag}_mid", "end",
              f"let {tag}_found = ({tag}_low + {tag}_high) / 2"]
    return lines


@dataclass(frozen=True)
class Search:
    """Brackets of the two threshold searches: the low common mode, then the high one about it."""

    half_low: float = 40e-3
    steps_low: int = 12
    half_high: float = 2.5e-3
    steps_high: int = 8
    stop_ns: float = 0.6

    def resolution(self) -> tuple[float, float]:
        return 2 * self.half_low / 2 ** self.steps_low, 2 * self.half_high / 2 ** self.steps_high


def threshold_bench(tag: str, instances: list[tuple[str, str]], search: Search = Search(),
                    read_pairs: bool = False) -> Bench:
    """Input thresholds of several comparators at both decision common modes.

    INP - INN is split evenly about the common mode, so moving VCM leaves the
    differential input alone.
    """
    count = len(instances)
    netlist = [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {VCM_LOW:g}",
               f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} 0.1n 20p 20p 5n 10n)"]
    for index, (subckt, parameters) in enumerate(instances):
        name = f"{tag}{index}"
        netlist += [f"V{tag}p{index} {name}inp {tag}cm dc 0", f"V{tag}n{index} {name}inn {tag}cm dc 0",
                    f"X{name} {tag}clk {name}inp {name}inn {name}outp {name}outn {name}valid {tag}vdd 0 "
                    f"{subckt} {parameters}".rstrip()]
    control = [f"let {tag}_zero = vector({count}) * 0"]
    keys = []
    if read_pairs:
        # CLK low: both devices of each pair sit at the same bias, so their
        # threshold difference is the difference of their mismatch draws
        control += ["op"]
        for index in range(count):
            for first, second in PAIRS[:3]:
                key = f"{tag}_dvt{first.lower()}_{index}"
                control += [f"let {key} = {inner(f'{tag}{index}', first, 'vth')} - {inner(f'{tag}{index}', second, 'vth')}",
                            result_line(key, key)]
                keys.append(key)
    control += bisection(tag, count, f"{tag}_zero", search.half_low, search.steps_low, search.stop_ns)
    control += [f"let {tag}_atlow = {tag}_found", f"alter V{tag}cm dc = {VCM_HIGH:g}"]
    control += bisection(tag, count, f"{tag}_atlow", search.half_high, search.steps_high, search.stop_ns)
    control += [f"let {tag}_athigh = {tag}_found"]
    for index in range(count):
        for name in ("atlow", "athigh"):
            control += [f"let {tag}_value = {tag}_{name}[{index}]", result_line(f"{tag}_{name}{index}", f"{tag}_value")]
            keys.append(f"{tag}_{name}{index}")
    return Bench(f"thresholds of {count} comparators", netlist, control, keys)


def thresholds(values: dict[str, float], tag: str, count: int, search: Search) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds at both common modes; one that ends on its bracket's edge was not found."""
    low = np.array([values[f"{tag}_atlow{index}"] for index in range(count)])
    high = np.array([values[f"{tag}_athigh{index}"] for index in range(count)])
    step_low, step_high = search.resolution()
    for name, found, centre, half, step in (("0.9 V", low, 0.0, search.half_low, step_low),
                                           (f"{VCM_HIGH:g} V", high, low, search.half_high, step_high)):
        outside = np.flatnonzero(np.abs(found - centre) > half - step)
        if outside.size:
            raise ValueError(f"threshold of comparator {outside[0]} at {name} lies outside its bracket "
                             f"+-{half * 1e3:g} mV")
    return low, high


def scurve_bench(tag: str, amplitude: float, inputs: tuple[float, ...], cycles: int,
                 period_ns: float = 1.0, high_ns: float = 0.45) -> Bench:
    """Comparators clocked at fixed inputs with trnoise added to each input.

    The noise steps once a strobe period, and each strobe comes 50 ps before a
    step, about where the integration is half done, so that every decision sees
    one noise sample at its full amplitude.
    """
    netlist = [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {VCM_LOW:g}",
               f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} {period_ns - 0.06:g}n 20p 20p {high_ns:g}n {period_ns:g}n)"]
    for index, level in enumerate(inputs):
        name = f"{tag}{index}"
        netlist += [f"V{name}level {name}level 0 {level:g}",
                    f"V{name}noise {name}sum {name}level dc 0 trnoise({amplitude:g} {period_ns:g}n 0 0)",
                    f"E{name}p {name}inp {tag}cm {name}sum 0 0.5", f"E{name}n {name}inn {tag}cm {name}sum 0 -0.5",
                    f"X{name} {tag}clk {name}inp {name}inn {name}outp {name}outn {name}valid {tag}vdd 0 comparator"]
    step_ps = 5
    stop = period_ns * (cycles + 1)
    control = [f"tran {step_ps}p {stop:g}n",
               "linearize " + " ".join(f"v({tag}{index}outp) v({tag}{index}outn)" for index in range(len(inputs)))]
    keys = []
    for index in range(len(inputs)):
        control += [f"let {tag}_diff{index} = v({tag}{index}outp) - v({tag}{index}outn)", f"let {tag}_ones{index} = 0"]
    read = period_ns - 0.05 + high_ns - 0.05
    control += [f"let {tag}_cycle = 0", f"while {tag}_cycle < {cycles}",
                f"let {tag}_index = floor((({tag}_cycle * {period_ns:g}) + {read:g}) * 1000 / {step_ps})"]
    control += [f"let {tag}_ones{index} = {tag}_ones{index} + ({tag}_diff{index}[{tag}_index] gt 0)"
                for index in range(len(inputs))]
    control += [f"let {tag}_cycle = {tag}_cycle + 1", "end"]
    for index in range(len(inputs)):
        control.append(result_line(f"{tag}_ones{index}", f"{tag}_ones{index}"))
        keys.append(f"{tag}_ones{index}")
    return Bench(f"S-curve of {len(inputs)} inputs over {cycles} strobes", netlist, control, keys)


def run(name: str, corner: Corner, benches: list[Bench]) -> dict[str, float]:
    return spice.run_ngspice(name, corner, benches, header=fet_header)


# Simulation runs

def by_path(function):
    """Cache a run by the resolved netlist path, however it is passed."""
    cached = functools.cache(function)

    @functools.wraps(function)
    def wrapper(*args, path: Path = NETLIST):
        return cached(*args, path=Path(path).resolve())

    wrapper.cache_clear = cached.cache_clear
    return wrapper


@functools.cache
def schematic_text(path: Path = NETLIST) -> str:
    return Path(check_netlist(path)).read_text()


def schematic(*extra: str, path: Path = NETLIST) -> Bench:
    """The comparator subcircuit from the schematic, and variants of it."""
    return Bench("schematic", [subcircuit_text(schematic_text(path))] + list(extra), [], [])


@by_path
def typical_run(*, path: Path = NETLIST) -> dict[str, float]:
    """Latch threshold, decision, integration time, energy and kickback at tt, in one ngspice run."""
    benches = [schematic(path=path), latch_threshold_bench("vt"),
               timing_bench("tt", LSB_V / 2, integration=True), kickback_bench("kb", LSB_V / 2)]
    return run("comparator_tt", TT, benches)


@by_path
def static_run(*, path: Path = NETLIST) -> dict[str, float]:
    """The static case at both decision common modes, with .noise over the band from typical_run.

    It is a run of its own, because the inductors of the static case stop a
    transient at its first time point.
    """
    band = typical_run(path=path)["tt_band"]
    benches = [schematic(path=path), static_bench("slo", VCM_LOW), static_bench("shi", VCM_HIGH),
               Bench("noise band", [], [f"set noise_band = {band:.6e}"], []),
               noise_bench("slo", VCM_LOW), noise_bench("shi", VCM_HIGH), balanced_bench("sba", VCM_LOW)]
    return run("comparator_static", TT, benches)


@by_path
def slow_run(corner: Corner, *, path: Path = NETLIST) -> dict[str, float]:
    """Decision at 0.5 LSB with the tail at full and at half width."""
    variant = half_tail(schematic_text(path))
    benches = [schematic(variant, path=path), timing_bench("full", LSB_V / 2),
               timing_bench("half", LSB_V / 2, "comparator_half_tail")]
    return run(f"comparator_{corner.name}", corner, benches)


PROBED = ("M1", "M3", "M5", "M7", "M9", "M11", "M12", "M13", "M14")
PROBE_V = 20e-3
SENSITIVITY_SEARCH = Search(half_low=30e-3, steps_low=14, half_high=2.5e-3, steps_high=10)
MISMATCH_SEARCH = Search()


NARROW_LATCH_UM = 1.0


@by_path
def sensitivity_run(*, path: Path = NETLIST) -> dict[str, float]:
    """Thresholds at tt, without mismatch, of the comparator and some variants of it.

    The instances are: the comparator with PROBE_V on no gate, then on the gate
    of each device in PROBED; the same without the NAND; and the NMOS latch
    with narrow fingers, with PROBE_V on no gate and then on M3.
    """
    text = schematic_text(path)
    narrow = finger_width(text, ("M3", "M4"), NARROW_LATCH_UM, "comparator_narrow")
    variants = [probed(text, PROBED), without_nand(text), probed(narrow, ("M3",), "comparator_narrow_probe")]
    return run("comparator_probe", TT, [schematic(*variants, path=path),
                                        threshold_bench("pr", probe_instances(), SENSITIVITY_SEARCH)])


def probe_instances() -> list[tuple[str, str]]:
    return ([("comparator_probe", "")] + [("comparator_probe", f"d{name}={PROBE_V:g}") for name in PROBED]
            + [("comparator_no_nand", ""), ("comparator_narrow_probe", ""),
               ("comparator_narrow_probe", f"dM3={PROBE_V:g}")])


@by_path
def mismatch_run(samples: int = SAMPLES, *, path: Path = NETLIST) -> dict[str, float]:
    """Thresholds of samples comparators at tt_mm, each instance its own mismatch draw of seed 1."""
    instances = [("comparator", "")] * samples
    return run("comparator_mm", TT_MM, [schematic(path=path),
                                        threshold_bench("mc", instances, MISMATCH_SEARCH, read_pairs=True)])


@by_path
def scurve_run(cycles: int = SCURVE_STROBES, *, path: Path = NETLIST) -> dict[str, float]:
    """S-curve at plus and minus the .noise figure, with trnoise of that amplitude."""
    amplitude = static_run(path=path)["slo_noise"]
    return run("comparator_scurve", TT, [schematic(path=path),
                                         scurve_bench("sc", amplitude, (amplitude, -amplitude), cycles)])


def typical_chain(path: Path) -> None:
    """Every tt and ss run, one after another."""
    scurve_run(path=path)
    sensitivity_run(path=path)
    for corner in (SS_COLD, SS_HOT):
        slow_run(corner, path=path)


# Hand figures

def integration_time(capacitance: float, drop: float, current: float) -> float:
    """Time for the input device's current to pull its drain down by drop."""
    return capacitance * drop / current


def latch_sensitivity(gm_over_id: float, drop: float) -> float:
    """Input-referred share of the NMOS latch's threshold difference.

    The latch conducts once DP and DN have fallen by drop; by then the input
    has put a difference of (gm/Id) drop Vin between them, against which
    the latch's threshold difference is weighed.
    """
    return 1 / (gm_over_id * drop)


def integration_noise(gm_over_id: float, capacitance: float, drop: float,
                      kelvin: float = NOISE_KELVIN, gamma: float = GAMMA) -> dict[str, float]:
    """Input-referred noise of the integration, in V rms.

    Both input devices' channel noise is integrated on the drain capacitance
    over the integration time T = Cp drop / Id, against the signal gm Vin T / Cp:
    4kT gamma / (gm T). The kT/C sampled on DP and DN when the precharge opens
    is referred through the gain (gm/Id) drop.
    """
    kt = BOLTZMANN * kelvin
    thermal = 4 * kt * gamma / (gm_over_id * capacitance * drop)
    sampled = 2 * kt / capacitance / (gm_over_id * drop) ** 2
    return {"thermal": math.sqrt(thermal), "sampled": math.sqrt(sampled), "total": math.sqrt(thermal + sampled)}


def device_sigma(name: str) -> float:
    """Sigma of the threshold difference that moves the offset: a pair's, or a single device's."""
    if any(name == first for first, _ in PAIRS):
        return pair_sigma(name)
    return threshold_sigma(device(name))


def offset_sigma(sensitivities: dict[str, float]) -> float:
    return math.sqrt(sum((value * device_sigma(name)) ** 2 for name, value in sensitivities.items()))


def conversion_time(decision_ns: float) -> float:
    """The plan's conversion: the first strobe, then eight slots of a decision and the loop delay."""
    if decision_ns <= 0:
        raise ValueError(f"decision time {decision_ns} ns is not positive")
    return FIRST_STROBE_NS + DECISIONS * (decision_ns + LOOP_DELAY_NS)


def meets_conversion_limit(conversion_ns: float) -> bool:
    return conversion_ns <= CONVERSION_LIMIT_NS


def within(value: float, limit: float) -> bool:
    return abs(value) <= limit


def scurve_sigma(levels: tuple[float, float], ones: tuple[float, float], strobes: int) -> float:
    """Noise sigma from the share of high decisions at two inputs, by the inverse normal."""
    quantiles = []
    for count in ones:
        if not 0 < count < strobes:
            raise ValueError(f"{count:g} of {strobes} decisions high: the S-curve needs both outcomes")
        quantiles.append(NormalDist().inv_cdf(count / strobes))
    if quantiles[0] == quantiles[1]:
        raise ValueError("equal shares at both inputs")
    return (levels[0] - levels[1]) / (quantiles[0] - quantiles[1])


def worst_sample(values: np.ndarray) -> tuple[int, float]:
    """Index and value of the largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def switching_energy(tail_v: float) -> dict[str, float]:
    """Charge taken from VDD in one cycle times VDD, by node, in J.

    DP, DN, one output, VALID and MID swing the full supply; TAIL is recharged
    to tail_v through the input pair while CLK is low.
    """
    volts = switching_volts()
    nodes = {"DP": set(), "DN": set(), "OUTN": {entry.name for entry in DEVICES if entry.gate == "OUTN"},
             "VALID": set(), "MID": set()}
    loads = {"OUTN": OUTPUT_LOAD_F, "VALID": VALID_LOAD_F}
    parts = {node: sum(node_capacitance(node, volts, on, loads.get(node, 0.0)).values()) * VDD * VDD
             for node, on in nodes.items()}
    parts["TAIL"] = sum(node_capacitance("TAIL", volts, set()).values()) * tail_v * VDD
    return parts


# Figures

def noise_figures(path: Path) -> dict:
    typical, static = typical_run(path=path), static_run(path=path)
    drop = typical["vt_vth"]
    capacitance = drain_node(drop)
    cp = sum(capacitance.values())
    rows = {}
    for tag, vcm in (("slo", VCM_LOW), ("shi", VCM_HIGH)):
        ratio = static[f"{tag}_gm"] / static[f"{tag}_id"]
        white = static[f"{tag}_white"] ** 2
        rows[vcm] = {"id": static[f"{tag}_id"], "gm": static[f"{tag}_gm"], "gm_over_id": ratio,
                     "tail": static[f"{tag}_tail"], "hand": integration_noise(ratio, cp, drop),
                     "noise": static[f"{tag}_noise"],
                     "gamma": white * static[f"{tag}_gm"] / (8 * BOLTZMANN * NOISE_KELVIN),
                     "flicker": math.sqrt(max(static[f"{tag}_noise"] ** 2 - white * typical["tt_band"], 0.0))}
    low = rows[VCM_LOW]
    scurve = scurve_run(path=path)
    amplitude = low["noise"]
    strobes = SCURVE_STROBES
    ones = (scurve["sc_ones0"], scurve["sc_ones1"])
    return {"drop": drop, "capacitance": capacitance, "cp": cp,
            "time_hand": integration_time(cp, drop, low["id"]), "time_sim": typical["tt_integration"],
            "band": typical["tt_band"], "rows": rows, "amplitude": amplitude, "strobes": strobes, "ones": ones,
            "balanced": {key: static[f"sba_{key}"] for key in ("vds", "gm", "noise")},
            "scurve": scurve_sigma((amplitude, -amplitude), ones, strobes)}


def offset_figures(path: Path, noise: dict) -> dict:
    probe = sensitivity_run(path=path)
    low_probe, high_probe = thresholds(probe, "pr", len(probe_instances()), SENSITIVITY_SEARCH)
    simulated = {name: ((low_probe[index + 1] - low_probe[0]) / PROBE_V, (high_probe[index + 1] - high_probe[0]) / PROBE_V)
                 for index, name in enumerate(PROBED)}
    plain, narrow, narrow_probed = (len(PROBED) + offset for offset in (1, 2, 3))
    narrow_change = ((high_probe[narrow_probed] - high_probe[narrow]) - (low_probe[narrow_probed] - low_probe[narrow])) / PROBE_V
    narrow_sigma = math.sqrt(2) * threshold_sigma(replace(device("M3"), width_um=NARROW_LATCH_UM))
    drop = noise["drop"]
    hand = {vcm: {"M1": 1.0, "M3": latch_sensitivity(row["gm_over_id"], drop)} for vcm, row in noise["rows"].items()}

    mismatch = mismatch_run(path=path)
    low, high = thresholds(mismatch, "mc", SAMPLES, MISMATCH_SEARCH)
    shift = high - low
    pairs = {}
    for first, _ in PAIRS[:3]:
        draws = np.array([mismatch[f"mc_dvt{first.lower()}_{index}"] for index in range(SAMPLES)])
        pairs[first] = {"device": threshold_sigma(device(first)), "hand": pair_sigma(first),
                        "simulated": float(draws.std(ddof=1))}
    change = {name: values[1] - values[0] for name, values in simulated.items()}
    index, worst = worst_sample(shift)
    return {"simulated": simulated, "hand": hand, "pairs": pairs, "change": change,
            "systematic": (low_probe[0], high_probe[0]), "without_nand": (low_probe[plain], high_probe[plain]),
            "narrow_shift": abs(narrow_change) * narrow_sigma, "narrow_sigma": narrow_sigma,
            "offset_hand": offset_sigma(hand[VCM_LOW]), "offset_probe": offset_sigma({n: v[0] for n, v in simulated.items()}),
            "offset_sim": float(low.std(ddof=1)), "offset_mean": float(low.mean()),
            "shift_hand": abs(hand[VCM_HIGH]["M3"] - hand[VCM_LOW]["M3"]) * pair_sigma("M3"),
            "shift_estimate": offset_sigma(change), "shift_std": float(shift.std(ddof=1)),
            "shift_mean": float(shift.mean()), "shift_rms": float(np.sqrt(np.mean(shift ** 2))),
            "worst_index": index, "worst": worst, "low": low, "high": high,
            "resolution": MISMATCH_SEARCH.resolution()}


def slowest_corner(rows: dict[str, dict]) -> str:
    """The corner whose conversion with the half-width tail is longest."""
    return max(rows, key=lambda name: rows[name]["half"]["conversion"])


def timing_figures(path: Path) -> dict:
    rows = {}
    for corner in (SS_COLD, SS_HOT):
        values = slow_run(corner, path=path)
        for variant in ("full", "half"):
            if values[f"{variant}_sense"] < VDD / 2:
                raise ValueError(f"{corner.name}, {variant} tail: OUTP fell for INP above INN")
        rows[corner.name] = {variant: {"decision": values[f"{variant}_decision"] * 1e9,
                                       "conversion": conversion_time(values[f"{variant}_decision"] * 1e9)}
                             for variant in ("full", "half")}
    slowest = slowest_corner(rows)
    return {"rows": rows, "slowest": slowest,
            "caught": not meets_conversion_limit(rows[slowest]["half"]["conversion"]),
            "decision_limit": (CONVERSION_LIMIT_NS - FIRST_STROBE_NS) / DECISIONS - LOOP_DELAY_NS}


def energy_figures(path: Path) -> dict:
    typical = typical_run(path=path)
    if typical["tt_sense"] < VDD / 2:
        raise ValueError("tt: OUTP fell for INP above INN")
    parts = switching_energy(typical["tt_tail"])
    energy = typical["tt_energy"]
    return {"parts": parts, "hand": sum(parts.values()), "simulated": energy, "tail": typical["tt_tail"],
            "decision": typical["tt_decision"] * 1e9,
            "power": energy * DECISIONS * SAMPLE_RATE, "kick_left": typical["kb_left"],
            "kick_held": typical["kb_diffkick"], "kick_common": typical["kb_cmkick"], "kick_input": typical["kb_diff2"]}


def figures(path: Path = NETLIST) -> dict:
    """Every run, two ngspice processes at a time, then the figures."""
    path = Path(check_netlist(path)).resolve()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(mismatch_run, path=path), pool.submit(typical_chain, path)]
        for future in runs:
            future.result()
    noise = noise_figures(path)
    return {"netlist": path, "noise": noise, "offset": offset_figures(path, noise),
            "timing": timing_figures(path), "energy": energy_figures(path)}


# Report

def mV(value: float, digits: int = 3) -> str:
    return f"{value * 1e3:.{digits}f}"


def lsb(value: float, digits: int = 3) -> str:
    return f"{value / LSB_V:.{digits}f}"


def ratio(value: float, reference: float) -> str:
    return f"{(value / reference - 1) * 100:+.0f} %"


def run_name(name: str, corner: Corner) -> str:
    return f"{name} ({corner.name}, {corner.celsius:g} C)"


def introduction(found: dict) -> list[str]:
    device_table = table(["Device", "Type", "Fingers x W (um)", "D", "G", "S", "B", "Role"],
                         [[entry.name, entry.kind, f"{entry.fingers} x {entry.width_um:g}", entry.drain, entry.gate,
                           entry.source, entry.body, entry.role] for entry in DEVICES]) + [""]
    return [
        "# Comparator sizing (generated by `python3 -m hadtile.sizing.comparator`)",
        "",
        f"This report is written from {relative(found['netlist'])}, the netlist that xschem writes from "
        "xschem/comparator.sch, and from the sky130A models under $PDK_ROOT. Do not edit it by hand. Rerun "
        "the generator after every change to the schematic, and commit the result with the change.",
        "",
        "The comparator is an NMOS-input StrongARM latch. While CLK is low, M7 to M10 precharge both outputs "
        "and both drains of the input pair to VDD. When CLK rises, the input pair discharges DP and DN, and "
        "once they have fallen by the NMOS latch's threshold, M3 and M4 conduct and the latch regenerates. "
        "OUTP stays high when INP is above INN. The NAND of the outputs (M11 to M14) raises VALID once either "
        "output has fallen. Every device has L = 0.15 um and is drawn as single-finger devices in parallel, "
        "which the schematic gives as one instance with mult set to the finger count.",
        "",
    ] + device_table + [
        "Each hand figure below stands beside the ngspice run that checks it. The runs read the kit's library "
        "section of their corner, less the legacy discrete models, which the FETs do not use "
        "(`fet_header`). Their decks and logs are left in build/sizing/comparator_*. One LSB is "
        f"{LSB_V * 1e3:.2f} mV, the weights bench's figure at tt.",
        "",
    ]


def noise_section(found: dict) -> list[str]:
    noise = found["noise"]
    low = noise["rows"][VCM_LOW]
    rows = [["Drop of DP before M3 conducts, dV1", f"{noise['drop']:.3f} V", "threshold of M3 with its source at VDD/2, "
             + run_name("comparator_tt", TT)],
            ["Drain capacitance Cp (M1, M3, M9)", f"{noise['cp'] * 1e15:.2f} fF", "hand, junctions and overlaps from "
             "the model cards"]]
    for vcm, row in noise["rows"].items():
        rows.append([f"Id, gm and gm/Id of M1 at VCM {vcm:g} V", f"{row['id'] * 1e6:.1f} uA, {row['gm'] * 1e3:.3f} mS, "
                     f"{row['gm_over_id']:.2f} /V", ".op of the static case, " + run_name("comparator_static", TT)])
    rows += [["Integration time T = Cp dV1 / Id", f"{noise['time_hand'] * 1e12:.1f} ps", "hand"],
             ["Integration time, DP falling from 0.1 dV1 to dV1", f"{noise['time_sim'] * 1e12:.1f} ps "
              f"({ratio(noise['time_sim'], noise['time_hand'])})", run_name("comparator_tt", TT)]]
    figures = []
    for vcm, row in noise["rows"].items():
        hand = row["hand"]
        figures += [[f"Channel noise, 4kT gamma / ((gm/Id) Cp dV1), at {vcm:g} V", mV(hand["thermal"]), "hand"],
                    [f"kT/C of DP and DN through the gain (gm/Id) dV1, at {vcm:g} V", mV(hand["sampled"]), "hand"],
                    [f"Total at {vcm:g} V", f"{mV(hand['total'])} ({lsb(hand['total'])} LSB)", "hand"],
                    [f".noise of the static case at {vcm:g} V, 1 kHz to {noise['band'] / 1e9:.2f} GHz",
                     f"{mV(row['noise'])} ({lsb(row['noise'])} LSB, {ratio(row['noise'], hand['total'])})",
                     run_name("comparator_static", TT)]]
    figures.append([f"S-curve with trnoise of {mV(noise['amplitude'])} mV", f"{mV(noise['scurve'])} "
                    f"({ratio(noise['scurve'], noise['amplitude'])} against the .noise figure)",
                    run_name("comparator_scurve", TT)])
    return ["## Input-referred noise", "",
            "The decision is taken while the input pair integrates its drain current on Cp, until DP and DN have "
            "fallen by dV1 and the NMOS latch conducts. Over that time T the channel noise of both input devices "
            "is integrated against the signal gm Vin T / Cp, which gives 4kT gamma / (gm T) at the input. The "
            "hand figure takes gamma = 1, a common value for a 0.15 um channel, and adds the kT/C that DP and "
            "DN keep when their precharge opens.", ""] + table(["Figure", "Value", "Source"], rows) + [""] + [
            "The static case for .noise is the start of the integration: CLK high, both inputs at the common "
            "mode, and DP, DN, OUTP and OUTN held at VDD through 1 MH inductors. The input pair conducts into "
            "its drains, and nothing else on them does. The inductors set the DC point and are open across the "
            "band, so they add no noise. The output is V(DP) - V(DN), referred to a differential input source "
            "and integrated from 1 kHz to 1/(2T), with T the simulated integration time. The balanced point of "
            "the whole latch, with CLK high and nothing held, is no model of the decision: the input pair sits "
            f"in triode there (Vds {noise['balanced']['vds'] * 1e3:.0f} mV, gm {noise['balanced']['gm'] * 1e3:.2f} mS), "
            f"and .noise of V(OUTP) - V(OUTN) over the same band gives {mV(noise['balanced']['noise'], 2)} mV "
            "in the same run.", ""] + table(
        ["Figure", "Value (mV rms)", "Source"], figures) + [""] + [
        f"The .noise figure is the design value. It lies above the hand figure because the kit's model gives "
        f"the input devices a white noise of gamma = {low['gamma']:.2f} at the band edge, and flicker noise adds "
        f"about {mV(low['flicker'])} mV rms from 1 kHz up. It is {lsb(low['noise'])} LSB, against the design "
        f"target of {NOISE_TARGET_V * 1e3:g} mV and the stretch goal of {NOISE_STRETCH_LSB:g} LSB.", "",
        "ngspice adds no device noise to a transient, so the S-curve checks the trnoise source that the "
        "converter bench will use. Two copies of the comparator decide at plus and minus the .noise figure "
        f"over {noise['strobes']} strobes each ({noise['ones'][0]:g} and {noise['ones'][1]:g} high), with trnoise "
        "of that amplitude on each input, and the inverse normal of both shares gives the sigma. The noise "
        "steps once a strobe period (1 ns) and every strobe falls 50 ps before a step, so each decision sees "
        "one sample at its full amplitude. Where strobes fall anywhere within a step, as in an asynchronous "
        "converter, a decision sees (1 - a) n1 + a n2, whose variance averages 2/3 of the amplitude squared, "
        "so raise the amplitude there by sqrt(3/2) or keep the strobes on the step grid.", ""]


def offset_section(found: dict) -> list[str]:
    offset = found["offset"]
    pairs = [[name, f"{offset['pairs'][name]['device'] * 1e3:.2f}", f"{offset['pairs'][name]['hand'] * 1e3:.2f}",
              f"{offset['pairs'][name]['simulated'] * 1e3:.2f} ({ratio(offset['pairs'][name]['simulated'], offset['pairs'][name]['hand'])})"]
             for name in offset["pairs"]]
    rows = []
    for name, (low, high) in offset["simulated"].items():
        hand = offset["hand"][VCM_LOW].get(name)
        hand_high = offset["hand"][VCM_HIGH].get(name)
        rows.append([name, f"{device_sigma(name) * 1e3:.2f}", f"{hand:.4f}" if hand is not None else "",
                     f"{abs(low):.4f}", f"{hand_high:.4f}" if hand_high is not None else "", f"{abs(high):.4f}",
                     f"{abs(high) - abs(low):+.4f}", f"{abs(offset['change'][name]) * device_sigma(name) * 1e3:.3f}"])
    low_sys, high_sys = offset["systematic"]
    return ["## Offset", "",
            "The kit gives each device a threshold shift of sw_mm_vth0 / sqrt(W L mult) in um, which the nfet "
            "scales further by its narrow and short channel factors. The sigma of a pair's difference is sqrt(2) "
            "times that of one device. The hand column evaluates the kit's own delvto expression, and the "
            f"simulation reads the threshold difference of each pair in the {SAMPLES} samples of "
            f"{run_name('comparator_mm', TT_MM)}, all drawn in one run with seed {SEED}, each instance its own "
            "sample.", ""] + table(
        ["Pair", "Sigma of one device (mV)", "Sigma of the difference, hand (mV)", "Sigma of the difference, "
         f"{SAMPLES} samples (mV)"], pairs) + [""] + [
        "A threshold difference reaches the input weighted by its sensitivity. The input pair's weight is 1. "
        "The NMOS latch conducts once DP and DN have fallen by dV1, and by then the input has put a difference "
        "of (gm/Id) dV1 Vin between them, so its weight is 1 / ((gm/Id) dV1). The simulated weights come from "
        f"{run_name('comparator_probe', TT)}: a {PROBE_V * 1e3:g} mV source in series with the gate of one device "
        "moves the comparator's threshold, found by bisection at both decision common modes. Single devices of "
        "the NAND count alone, pairs by their difference.", ""] + table(
        ["Device", "Sigma (mV)", f"Weight, hand, {VCM_LOW:g} V", f"Weight, simulated, {VCM_LOW:g} V",
         f"Weight, hand, {VCM_HIGH:g} V", f"Weight, simulated, {VCM_HIGH:g} V", "Change, simulated",
         "Shift sigma (mV)"], rows) + [""] + table(
        ["Figure", "Value", "Source"],
        [["Offset sigma at 0.9 V", f"{mV(offset['offset_hand'], 2)} mV", "hand, Pelgrom and the hand weights"],
         ["Offset sigma at 0.9 V", f"{mV(offset['offset_sim'], 2)} mV ({ratio(offset['offset_sim'], offset['offset_hand'])})",
          f"{SAMPLES} samples, " + run_name("comparator_mm", TT_MM)],
         ["Offset without mismatch at 0.9 V and 0.957 V", f"{mV(low_sys)} mV and {mV(high_sys)} mV",
          run_name("comparator_probe", TT)]]) + [""] + [
        "The offset is the input pair's, and a comparator offset moves every code edge alike. The offset without "
        "mismatch comes from the NAND, which loads OUTP through the upper device of its stack (M13) and OUTN "
        "through the lower one (M14). Without M11 to M14 the threshold is "
        f"{offset['without_nand'][0] * 1e6:+.1f} uV at {VCM_LOW:g} V and {offset['without_nand'][1] * 1e6:+.1f} uV at "
        f"{VCM_HIGH:g} V in the same run.", ""]


def shift_section(found: dict) -> list[str]:
    offset = found["offset"]
    hand_change = offset["hand"][VCM_HIGH]["M3"] - offset["hand"][VCM_LOW]["M3"]
    limit = SHIFT_LIMIT_LSB * LSB_V
    worst = offset["worst"]
    rows = [["Change of the NMOS latch's weight", f"{hand_change:+.4f}", "hand, gm/Id of both static cases"],
            ["Change of the NMOS latch's weight", f"{abs(offset['simulated']['M3'][1]) - abs(offset['simulated']['M3'][0]):+.4f}",
             run_name("comparator_probe", TT)],
            ["Shift sigma from the hand weights", f"{mV(offset['shift_hand'])} mV", "hand"],
            ["Shift sigma from the simulated weights", f"{mV(offset['shift_estimate'])} mV", "Pelgrom and "
             + run_name("comparator_probe", TT)],
            [f"Shift sigma over {SAMPLES} samples", f"{mV(offset['shift_std'])} mV "
             f"({ratio(offset['shift_std'], offset['shift_estimate'])} against the line above)",
             run_name("comparator_mm", TT_MM)],
            [f"Mean shift over {SAMPLES} samples", f"{mV(offset['shift_mean'])} mV", run_name("comparator_mm", TT_MM)],
            ["Shift without mismatch", f"{mV(offset['systematic'][1] - offset['systematic'][0])} mV",
             run_name("comparator_probe", TT)],
            ["Largest shift", f"{mV(worst)} mV, {lsb(worst)} LSB (sample {offset['worst_index'] + 1})",
             run_name("comparator_mm", TT_MM)],
            ["Limit (row offset_shift)", f"{mV(limit)} mV, {SHIFT_LIMIT_LSB:g} LSB", "specification"]]
    step_low, step_high = offset["resolution"]
    return ["## Offset shift between the decision common modes", "",
            f"The decisions of a conversion fall between the common modes {VCM_LOW:g} V and {VCM_HIGH:g} V. "
            "The input pair's weight stays 1, so its offset does not move. The NMOS latch's weight grows with "
            "the common mode, because the input pair's gm/Id falls as its current rises, and the latch's "
            "threshold difference makes nearly all of the shift. That is why M3 and M4 are "
            f"{device('M3').fingers} x {device('M3').width_um:g} um. With fingers of {NARROW_LATCH_UM:g} um, which "
            f"the kit gives a larger narrow-channel factor, their pair sigma is {offset['narrow_sigma'] * 1e3:.1f} mV "
            f"and the same run gives a shift sigma of {mV(offset['narrow_shift'])} mV from M3 alone.", "",
            f"Each sample's threshold is found by bisection, first at {VCM_LOW:g} V to {step_low * 1e6:.0f} uV and "
            f"then at {VCM_HIGH:g} V within 2.5 mV of it to {step_high * 1e6:.0f} uV (`threshold_bench`). A "
            "threshold that ends on the edge of its bracket fails the run.", ""] + table(
        ["Figure", "Value", "Source"], rows) + [""] + [
        f"The hand weight's change is {hand_change / (abs(offset['simulated']['M3'][1]) - abs(offset['simulated']['M3'][0])):.2f} "
        "of the simulated one: it takes gm/Id from the static case and leaves "
        "out the discharge of TAIL at the strobe, which also depends on the common mode. The Pelgrom estimate "
        f"with the simulated weights is the design figure. The largest shift of the {SAMPLES} samples is "
        f"{abs(worst) / limit * 100:.0f} % of the limit.", ""]


def timing_section(found: dict) -> list[str]:
    timing = found["timing"]
    rows = []
    for corner, values in timing["rows"].items():
        rows.append([corner, f"{values['full']['decision']:.3f}", f"{values['half']['decision']:.3f}",
                     f"{values['full']['conversion']:.2f}", f"{values['half']['conversion']:.2f}"])
    slowest = timing["rows"][timing["slowest"]]
    added = slowest["half"]["conversion"] - slowest["full"]["conversion"]
    verdict = ("The tail_half_width fault is caught." if timing["caught"] else
               "The tail_half_width fault cannot be caught by the conversion time: a half-width tail adds "
               f"{added:.2f} ns at {timing['slowest']}, and a decision would have to take "
               f"{timing['decision_limit']:.2f} ns to reach the limit.")
    return ["## Decision and conversion time at ss", "",
            f"The decision time runs from CLK to VALID, both at VDD/2, for an input of 0.5 LSB "
            f"({LSB_V / 2 * 1e3:.3f} mV) at {VCM_LOW:g} V, with {OUTPUT_LOAD_F * 1e15:g} fF on each output and "
            f"{VALID_LOAD_F * 1e15:g} fF on VALID. The bench strobes three times at a {SLOT_NS:g} ns period "
            f"({CLOCK_HIGH_NS:g} ns high) and measures the second strobe, so that TAIL has been recharged as it "
            "is between decisions. The half-width tail has one finger of MT instead of two.", "",
            f"The plan's conversion is {FIRST_STROBE_NS:g} ns to the first strobe and then eight slots, each a "
            f"decision and a loop delay of {LOOP_DELAY_NS:g} ns (its {SLOT_NS:g} ns slot less the "
            f"{PLAN_DECISION_NS:g} ns it allows a decision). At {PLAN_DECISION_NS:g} ns that gives "
            f"{conversion_time(PLAN_DECISION_NS):.1f} ns, the plan's target of {CONVERSION_TARGET_NS:g} ns. The "
            f"limit is {CONVERSION_LIMIT_NS:g} ns.", ""] + table(
        ["Corner", "Decision, full tail (ns)", "Decision, half tail (ns)", "Conversion, full tail (ns)",
         "Conversion, half tail (ns)"], rows) + [""] + [
        f"Source: {run_name('comparator_ss_cold', SS_COLD)} and {run_name('comparator_ss_hot', SS_HOT)}. "
        + verdict + " The design is not slowed down to catch it, so the fault stays on the open list "
        "(design review row 3).", ""]


def energy_section(found: dict) -> list[str]:
    energy = found["energy"]
    parts = [[node, f"{value * 1e15:.1f}"] for node, value in energy["parts"].items()]
    parts.append(["Sum, hand", f"{energy['hand'] * 1e15:.1f}"])
    parts.append([run_name("comparator_tt", TT), f"{energy['simulated'] * 1e15:.1f} "
                  f"({ratio(energy['simulated'], energy['hand'])})"])
    return ["## Energy, power and kickback", "",
            "A decision takes from VDD the charge of DP, DN, one output, VALID and MID over the full supply, "
            "and the charge that recharges TAIL while CLK is low (to "
            f"{energy['tail']:.3f} V before the second strobe of the tt run). The nodes' capacitances are "
            "the hand sums of their junctions, overlaps and, for the gates on an output, two thirds of the "
            "channel.", ""] + table(["Node", "Energy per decision (fJ)"], parts) + [""] + [
        "The simulated cycle also holds the current that flows through the latch and the NAND while they "
        f"switch. At 20 MS/s and eight decisions a sample the comparator draws {energy['power'] * 1e6:.1f} uW, "
        f"against its budget of {POWER_BUDGET_W * 1e6:g} uW ({ENERGY_BUDGET_J * 1e12:g} pJ a decision). The tt "
        f"decision at 0.5 LSB takes {energy['decision']:.3f} ns.", "",
        f"In the same run the inputs float on {DAC_NODE_F * 1e15:.1f} fF each, the MSB node of the capacitor "
        "sizing report. While CLK is high, both inputs fall together by "
        f"{abs(energy['kick_common']) * 1e3:.0f} mV through the input pair's gate capacitance, and the "
        f"difference moves by {energy['kick_held'] * 1e6:+.0f} uV ({lsb(energy['kick_held'])} LSB). Both come "
        f"back during the reset: at the next strobe the difference has moved by {energy['kick_left'] * 1e6:+.2f} uV, "
        f"against the {KICKBACK_BUDGET_LSB:g} LSB of the error budget. The kickback bench judges it on the "
        "extracted layout.", ""]


SECTIONS = (introduction, noise_section, offset_section, shift_section, timing_section, energy_section)


def render(found: dict) -> str:
    lines: list[str] = []
    for section in SECTIONS:
        lines += section(found)
    return "\n".join(lines).rstrip() + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hand sizing of the comparator, checked against ngspice")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="comparator netlist from xschem")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    text = render(figures(args.netlist))
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
