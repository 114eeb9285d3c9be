"""Comparator hand figures"""

from __future__ import annotations

import functools
import math
import re
from statistics import NormalDist

import numpy as np

from hadtile.kit import evaluate, kit_file, kit_parameters, model_card, spice_assignments
from hadtile.sizing.comparator_netlist import DEVICES, PAIRS, Device, device
from hadtile.sizing.comparator_plan import (CONVERSION_LIMIT_NS, DECISIONS, FIRST_STROBE_NS, LOOP_DELAY_NS,
                                            OUTPUT_LOAD_F, VALID_LOAD_F, VDD)
from hadtile.sizing.junction import drain_capacitance
from hadtile.spice import BOLTZMANN, NOISE_KELVIN, TT, statements

EPSILON_0 = 8.8541878128e-12
GAMMA = 1.0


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
    return {"VDD": VDD, "VSS": 0.0, "DP": VDD - drop / 2, "DN": VDD - drop / 2, "LATCHP": VDD, "LATCHN": VDD,
            "TAIL": 0.0, "MID": 0.0, "DONE": 0.0, "DONEB": VDD, "OUTP": 0.0, "OUTN": 0.0, "VALID": 0.0}


def switching_volts() -> dict[str, float]:
    """Mid-swing voltages, for the charge each node takes from VDD in a cycle."""
    volts = {node: VDD / 2 for node in ("DP", "DN", "LATCHP", "LATCHN", "MID", "DONE", "DONEB", "OUTP", "OUTN",
                                        "VALID")}
    return {"VDD": VDD, "VSS": 0.0, "TAIL": 0.0, **volts}


def drain_node(drop: float) -> dict[str, float]:
    """Capacitance of DP while it integrates: nothing on it conducts but M1."""
    return node_capacitance("DP", swing_volts(drop), set())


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

    DP, DN, one latch node, MID, DONE, DONEB, one output and VALID swing the
    full supply; TAIL is recharged to tail_v through the input pair while CLK
    is low. The outputs carry the bench's loads.
    """
    volts = switching_volts()
    nodes = {"DP": set(), "DN": set(), "LATCHN": {entry.name for entry in DEVICES if entry.gate == "LATCHN"},
             "MID": set(), "DONE": set(), "DONEB": set(), "OUTP": set(), "VALID": set()}
    loads = {"OUTP": OUTPUT_LOAD_F, "VALID": VALID_LOAD_F}
    parts = {node: sum(node_capacitance(node, volts, on, loads.get(node, 0.0)).values()) * VDD * VDD
             for node, on in nodes.items()}
    parts["TAIL"] = sum(node_capacitance("TAIL", volts, set()).values()) * tail_v * VDD
    return parts
