"""SAR logic cell characterisation bench"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable, Sequence

from hadtile.benches import command
from hadtile.benches.comparator import instance, subcircuit
from hadtile.spice import read_results

LOAD_NETLIST = Path("build") / "netlist" / "inverter_x1.spice"
LOAD_CELL = "inverter_x1"
LOAD_NAME = "logic_load_inverter"
FANOUT = 4

# Every level must end within 10 % of its rail
RAIL_FRACTION = 0.1
EDGE_PS = 50
STEP_PS = 10
OPTIONS = "reltol=1e-4 vntol=1e-7 abstol=1e-13"
# The settling band is 1.4 mV, which the default tolerances would blur
SETTLE_OPTIONS = "reltol=1e-5 vntol=1e-8 abstol=1e-14"

# Combinational cells: one vector, or one timing arc, per slot
SLOT_NS = 4.0
START_NS = 1.0

# Flip-flop vectors, each slot R and D first and CLK a quarter slot later
FLOP_SLOT_NS = 2.0
HOLD_STATE_NS = 45.0

# Setup and hold searches: reset, a first edge that loads the opposite level,
# then the edge under test with D moved against it
RESET_END_NS = 0.5
FIRST_EDGE_NS = 1.5
TEST_EDGE_NS = 5.0
CLOCK_HIGH_NS = 1.0
READ_AFTER_NS = 1.5
SETUP_BRACKET_PS = (-500.0, 1000.0)
HOLD_BRACKET_PS = (-1000.0, 500.0)
RESOLUTION_PS = 5.0

# Plate driver: a half of bit 64 with its wiring, settled to 1/1280 of the step
PLATE_LOAD_F = 40e-15
SETTLE_FRACTION = 1 / 1280
TAU_FROM, TAU_TO = math.exp(-3), math.exp(-6)


# Cells

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    output: str
    supply: str
    logic: Callable[..., int]
    quiet: dict[str, int] = field(default_factory=dict)
    own_load: bool = True

    @property
    def inverting(self) -> bool:
        levels = {name: self.quiet.get(name, 0) for name in self.inputs}
        first = self.inputs[0]
        return self.logic(**dict(levels, **{first: 1})) == 0


CELLS = {
    "inverter_x1": Cell("inverter_x1", ("A",), "Y", "VDD", lambda A: 1 - A),
    "inverter_x2": Cell("inverter_x2", ("A",), "Y", "VDD", lambda A: 1 - A),
    "nand2": Cell("nand2", ("A", "B"), "Y", "VDD", lambda A, B: 1 - (A & B), {"A": 1, "B": 1}),
    "nor2": Cell("nor2", ("A", "B"), "Y", "VDD", lambda A, B: 1 - (A | B), {"A": 0, "B": 0}),
    "delay_cell": Cell("delay_cell", ("A",), "Y", "VDD", lambda A: A),
    "plate_driver": Cell("plate_driver", ("A",), "Y", "VREF", lambda A: 1 - A, own_load=False),
}
FLOP = "flip_flop"
NAMES = tuple(CELLS) + (FLOP,)


# Checks of levels and delays

def level_error(value: float, expected: int, rail: float) -> bool:
    """True when a level misses its rail by more than the allowed fraction."""
    if expected:
        return value < (1 - RAIL_FRACTION) * rail
    return value > RAIL_FRACTION * rail


def worst(delays: dict[str, float]) -> float:
    if not delays:
        raise ValueError("no delay to judge")
    broken = [name for name, value in delays.items() if not (math.isfinite(value) and value > 0)]
    if broken:
        raise ValueError(f"delay {', '.join(broken)} is not a positive time")
    return max(delays.values())


def bisect(passes: Callable[[list[float]], list[bool]], brackets: list[tuple[float, float]],
           resolution: float) -> list[float]:
    """The edge between failing and passing offsets of each bracket, all searched together.

    Each bracket is (failing end, passing end); either order of size is allowed. passes
    gets one offset a bracket and answers for each; the ends are tried first.
    """
    failing = [first for first, _ in brackets]
    passing = [second for _, second in brackets]
    ends = passes(failing + passing) if brackets else []
    for index, bracket in enumerate(brackets):
        if ends[index] or not ends[len(brackets) + index]:
            raise ValueError(f"bracket {bracket} does not hold the edge: the ends give "
                             f"{'pass' if ends[index] else 'fail'} and "
                             f"{'pass' if ends[len(brackets) + index] else 'fail'}")
    while any(abs(good - bad) > resolution for good, bad in zip(passing, failing)):
        middles = [(good + bad) / 2 for good, bad in zip(passing, failing)]
        for index, result in enumerate(passes(middles)):
            if result:
                passing[index] = middles[index]
            else:
                failing[index] = middles[index]
    return passing


# Netlist

def check_netlist(path: Path, cell: str) -> list[str]:
    """Ports of the cell; a netlist without the cell or its devices is refused."""
    ports = subcircuit(path, cell)
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path}: {cell} has no .ends")
    devices = re.findall(r"^\s*[XM]\S*\s.*(?:nfet|pfet)_01v8", body.group(0), re.M | re.I)
    if not devices:
        raise ValueError(f"{path}: {cell} holds no nfet_01v8 or pfet_01v8")
    return ports


def load_subcircuit(path: Path) -> str:
    """inverter_x1 under a name of its own, so that it cannot clash with the cell's netlist."""
    check_netlist(path, LOAD_CELL)
    text = Path(path).read_text()
    return re.sub(rf"^(\.subckt\s+){LOAD_CELL}(\s)", rf"\g<1>{LOAD_NAME}\g<2>", text, flags=re.M | re.I)


# Sources

def pwl(name: str, node: str, levels: Sequence[tuple[float, float]], rail: float) -> str:
    """A source that steps to each (time in ns, level 0 or 1) with a linear edge."""
    points = [(0.0, levels[0][1] * rail)]
    for time, level in levels[1:]:
        start = time * 1000
        previous = points[-1][1]
        points += [(start, previous), (start + EDGE_PS, level * rail)]
    text = " ".join(f"{time:g}p {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def supply_nodes(cell: Cell | None, tag: str) -> dict[str, str]:
    supply = "VREF" if cell is not None and cell.supply == "VREF" else "VDD"
    return {supply: f"s_{tag}", "VSS": "0"}


# Deck parts

class Deck:
    def __init__(self, title: str, header: Path, includes: list[Path], rail: float, load: Path | None = None,
                 options: str = OPTIONS):
        self.lines = [f"* {title}", f".include {Path(header).resolve()}"]
        self.lines += [f".include {Path(path).resolve()}" for path in includes + ([load] if load else [])]
        self.load = load
        self.lines += [f".options {options}", f"Vload vload 0 {rail:g}"]
        self.measures: list[str] = []
        self.keys: list[str] = []
        self.rail = rail

    def result(self, key: str, measure: str) -> None:
        self.measures += [f"meas tran {key} {measure}", f'echo "RESULT {key} $&{key}"']
        self.keys.append(key)

    def text(self, stop_ns: float) -> str:
        control = [".control", "set num_threads=1", f"tran {STEP_PS / 2:g}p {stop_ns:g}n 0 {STEP_PS}p"]
        return "\n".join(self.lines + control + self.measures + [".endc", ".end"]) + "\n"


def loads(deck: Deck, cell: Cell | None, netlist: Path, tag: str, node: str) -> None:
    """Four inputs on node, supplied apart so that their current is not counted."""
    for copy in range(FANOUT):
        name = f"Xl_{tag}_{copy}"
        if cell is not None and cell.own_load:
            nodes = {port: f"lo_{tag}_{copy}" for port in cell.inputs + (cell.output,)}
            nodes[cell.inputs[0]] = node
            for other in cell.inputs[1:]:
                nodes[other] = "vload" if cell.quiet.get(other, 0) else "0"
            nodes.update({cell.supply: "vload", "VSS": "0"})
            deck.lines.append(instance(netlist, cell.name, name, nodes))
        else:
            nodes = {"A": node, "Y": f"lo_{tag}_{copy}", "VDD": "vload", "VSS": "0"}
            deck.lines.append(instance(deck.load, LOAD_NAME, name, nodes))


def supply(deck: Deck, tag: str) -> str:
    deck.lines.append(f"Vs_{tag} s_{tag} 0 {deck.rail:g}")
    return f"Vs_{tag}"


def half(rail: float) -> float:
    return rail / 2


# Combinational cells

def combinational_deck(cell: Cell, header: Path, netlist: Path, load: Path | None, rail: float,
                       folder: Path) -> tuple[Deck, float, list[int]]:
    path = None
    if not cell.own_load:
        path = folder / "load.spice"
        path.write_text(load_subcircuit(load))
    options = SETTLE_OPTIONS if cell.name == "plate_driver" else OPTIONS
    deck = Deck(f"logic bench of {cell.name}", header, [netlist], rail, path, options)

    # every input vector in turn
    vectors = list(product((0, 1), repeat=len(cell.inputs)))
    expected = []
    nodes = supply_nodes(cell, "f")
    supply(deck, "f")
    for position, name in enumerate(cell.inputs):
        levels = [(START_NS + SLOT_NS * index, vector[position]) for index, vector in enumerate(vectors)]
        levels.insert(0, (0.0, vectors[0][position]))
        deck.lines.append(pwl(f"Vf_{name}", f"f_{name.lower()}", levels, rail))
        nodes[name] = f"f_{name.lower()}"
    nodes[cell.output] = "f_out"
    deck.lines.append(instance(netlist, cell.name, "Xf", nodes))
    loads(deck, cell, netlist, "f", "f_out")
    for index, vector in enumerate(vectors):
        expected.append(cell.logic(**dict(zip(cell.inputs, vector))))
        deck.result(f"vector_{index}", f"find v(f_out) at={START_NS + SLOT_NS * (index + 1) - 0.01:g}n")
    stop = START_NS + SLOT_NS * len(vectors)

    # one arc an input, the others at their quiet levels
    for name in cell.inputs:
        tag = f"t{name.lower()}"
        nodes = supply_nodes(cell, tag)
        source = supply(deck, tag)
        levels = [(0.0, 0), (START_NS, 1), (START_NS + SLOT_NS / 2, 0)]
        deck.lines.append(pwl(f"Vin_{tag}", f"in_{tag}", levels, rail))
        nodes[name] = f"in_{tag}"
        for other in cell.inputs:
            if other != name:
                nodes[other] = "vload" if cell.quiet.get(other, 0) else "0"
        nodes[cell.output] = f"out_{tag}"
        deck.lines.append(instance(netlist, cell.name, f"X{tag}", nodes))
        loads(deck, cell, netlist, tag, f"out_{tag}")
        first, second = ("fall", "rise") if cell.inverting else ("rise", "fall")
        deck.result(f"{tag}_{first}", f"trig v(in_{tag}) val={half(rail):g} rise=1 "
                                      f"targ v(out_{tag}) val={half(rail):g} {first}=1")
        deck.result(f"{tag}_{second}", f"trig v(in_{tag}) val={half(rail):g} fall=1 "
                                       f"targ v(out_{tag}) val={half(rail):g} {second}=1")
        window = f"from={START_NS - 0.2:g}n to={START_NS + SLOT_NS - 0.01:g}n"
        deck.result(f"{tag}_charge", f"integ i({source}) {window}")
        rise_window = f"from={START_NS - 0.2:g}n to={START_NS + SLOT_NS / 2 - 0.01:g}n"
        fall_window = f"from={START_NS + SLOT_NS / 2 - 0.01:g}n to={START_NS + SLOT_NS - 0.01:g}n"
        deck.result(f"{tag}_in_rise", f"integ i(Vin_{tag}) {rise_window}")
        deck.result(f"{tag}_in_fall", f"integ i(Vin_{tag}) {fall_window}")

    if cell.name == "plate_driver":
        settle_bench(deck, cell, netlist, rail)
    return deck, max(stop, START_NS + SLOT_NS), expected


def settle_bench(deck: Deck, cell: Cell, netlist: Path, rail: float) -> None:
    """A full step each way into the plate load, read to 1/1280 of the step."""
    band = SETTLE_FRACTION * rail

    # one driver a step, so that the last crossing belongs to that step
    for edge, start, target, sign in (("fall", 0, 0.0, 1), ("rise", 1, rail, -1)):
        tag = f"p{edge}"
        nodes = supply_nodes(cell, tag)
        supply(deck, tag)
        deck.lines.append(pwl(f"Vin_{tag}", f"in_{tag}", [(0.0, start), (START_NS, 1 - start)], rail))
        nodes.update({"A": f"in_{tag}", "Y": f"plate_{tag}"})
        deck.lines += [instance(netlist, cell.name, f"X{tag}", nodes), f"C{tag} plate_{tag} 0 {PLATE_LOAD_F:g}"]
        trigger = f"trig v(in_{tag}) val={half(rail):g} cross=1"
        deck.result(f"settle_{edge}", f"{trigger} targ v(plate_{tag}) val={target + sign * band:g} cross=last")
        for label, fraction in (("early", TAU_FROM), ("late", TAU_TO)):
            deck.result(f"tau_{edge}_{label}",
                        f"{trigger} targ v(plate_{tag}) val={target + sign * fraction * rail:g} cross=last")


def combinational_figures(cell: Cell, found: dict[str, float], expected: list[int], rail: float) -> dict[str, float]:
    errors = sum(level_error(found[f"vector_{index}"], level, rail) for index, level in enumerate(expected))
    tags = [f"t{name.lower()}" for name in cell.inputs]
    result = {"function_errors": float(errors),
              "rise_ps": worst({tag: found[f"{tag}_rise"] for tag in tags}) * 1e12,
              "fall_ps": worst({tag: found[f"{tag}_fall"] for tag in tags}) * 1e12}
    energies = {tag: -found[f"{tag}_charge"] * rail / 2 for tag in tags}
    result["energy_fj"] = max(energies.values()) * 1e15
    first = tags[0]
    result["input_ff"] = input_capacitance(found[f"{first}_in_rise"], found[f"{first}_in_fall"], rail) * 1e15
    if cell.name == "plate_driver":
        result["settle_ns"] = worst({edge: found[f"settle_{edge}"] for edge in ("rise", "fall")}) * 1e9
        taus = {edge: (found[f"tau_{edge}_late"] - found[f"tau_{edge}_early"]) / 3 for edge in ("rise", "fall")}
        result["tau_ns"] = worst(taus) * 1e9
    return result


def input_capacitance(rise_integral: float, fall_integral: float, rail: float) -> float:
    """Charge drawn on the rise and returned on the fall, over twice the rail."""
    value = (fall_integral - rise_integral) / (2 * rail)
    if not value > 0:
        raise ValueError(f"input charge {rise_integral:g} C on the rise and {fall_integral:g} C on the fall "
                         "give no positive capacitance")
    return value


# Flip-flop

FLOP_PORTS = {"D": "d", "CLK": "clk", "R": "r", "Q": "q"}

# (D, CLK, R) of each slot
FLOP_VECTORS = [
    (1, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 0),
    (1, 1, 0), (1, 1, 1), (1, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 0, 0),
    (1, 1, 0), (1, 0, 0), (1, 0, 1), (1, 0, 0), (0, 0, 0), (0, 1, 0), (0, 0, 0), (1, 0, 0),
]


def flop_model(vectors: Sequence[tuple[int, int, int]]) -> list[int]:
    """Q at the end of each slot: R clears at once, a rising CLK takes D."""
    state, clock, expected = 0, 0, []
    for data, level, reset in vectors:
        if reset:
            state = 0
        elif level and not clock:
            state = data
        clock = level
        expected.append(state)
    return expected


def flop_instance(deck: Deck, netlist: Path, tag: str, nodes: dict[str, str]) -> None:
    full = {"VDD": f"s_{tag}", "VSS": "0"}
    full.update(nodes)
    deck.lines.append(instance(netlist, FLOP, f"X{tag}", full))
    loads(deck, None, netlist, tag, nodes["Q"])


def flop_deck(header: Path, netlist: Path, load: Path, rail: float, folder: Path) -> tuple[Deck, float, list[int]]:
    path = folder / "load.spice"
    path.write_text(load_subcircuit(load))
    deck = Deck("logic bench of flip_flop", header, [netlist], rail, path)

    # function through reset and clock edges
    supply(deck, "f")
    for position, port in enumerate(("D", "CLK", "R")):
        delay = FLOP_SLOT_NS / 4 if port == "CLK" else 0.0
        levels = [(0.0, FLOP_VECTORS[0][position])]
        levels += [(START_NS + FLOP_SLOT_NS * index + delay, vector[position])
                   for index, vector in enumerate(FLOP_VECTORS)]
        deck.lines.append(pwl(f"Vf_{port}", f"f_{port.lower()}", levels, rail))
    flop_instance(deck, netlist, "f", {"D": "f_d", "CLK": "f_clk", "R": "f_r", "Q": "f_q"})
    expected = flop_model(FLOP_VECTORS)
    for index in range(len(FLOP_VECTORS)):
        deck.result(f"vector_{index}", f"find v(f_q) at={START_NS + FLOP_SLOT_NS * (index + 1) - 0.01:g}n")

    # clock to Q, rising then falling, and the energy of both
    supply(deck, "t")
    edges = (FIRST_EDGE_NS, TEST_EDGE_NS)
    deck.lines += [pwl("Vt_d", "t_d", [(0.0, 1), (edges[0] + CLOCK_HIGH_NS, 0)], rail),
                   pwl("Vt_clk", "t_clk", [(0.0, 0), (edges[0], 1), (edges[0] + CLOCK_HIGH_NS, 0),
                                           (edges[1], 1), (edges[1] + CLOCK_HIGH_NS, 0)], rail),
                   pwl("Vt_r", "t_r", [(0.0, 1), (RESET_END_NS, 0)], rail)]
    flop_instance(deck, netlist, "t", {"D": "t_d", "CLK": "t_clk", "R": "t_r", "Q": "t_q"})
    middle = half(rail)
    deck.result("clock_rise", f"trig v(t_clk) val={middle:g} rise=1 targ v(t_q) val={middle:g} rise=1")
    deck.result("clock_fall", f"trig v(t_clk) val={middle:g} rise=2 targ v(t_q) val={middle:g} fall=1")
    deck.result("t_charge", f"integ i(Vs_t) from={edges[0] - 0.2:g}n to={edges[1] + 2 * CLOCK_HIGH_NS:g}n")

    # input charge of D with CLK low, and of CLK with D low
    supply(deck, "cd")
    deck.lines += [pwl("Vin_d", "cd_d", [(0.0, 0), (START_NS, 1), (START_NS + SLOT_NS / 2, 0)], rail)]
    flop_instance(deck, netlist, "cd", {"D": "cd_d", "CLK": "0", "R": "0", "Q": "cd_q"})
    supply(deck, "cc")
    deck.lines += [pwl("Vin_clk", "cc_clk", [(0.0, 0), (START_NS, 1), (START_NS + SLOT_NS / 2, 0)], rail)]
    flop_instance(deck, netlist, "cc", {"D": "0", "CLK": "cc_clk", "R": "0", "Q": "cc_q"})
    rise_window = f"from={START_NS - 0.2:g}n to={START_NS + SLOT_NS / 2 - 0.01:g}n"
    fall_window = f"from={START_NS + SLOT_NS / 2 - 0.01:g}n to={START_NS + SLOT_NS - 0.01:g}n"
    for port, source in (("d", "Vin_d"), ("clk", "Vin_clk")):
        deck.result(f"{port}_in_rise", f"integ i({source}) {rise_window}")
        deck.result(f"{port}_in_fall", f"integ i({source}) {fall_window}")

    # Q held high and low with CLK and R low, D at the other level
    hold_start = FIRST_EDGE_NS + CLOCK_HIGH_NS
    hold_end = hold_start + HOLD_STATE_NS
    for level in (1, 0):
        tag = f"h{level}"
        supply(deck, tag)
        deck.lines += [pwl(f"Vh{level}_d", f"{tag}_d", [(0.0, level), (hold_start, 1 - level)], rail),
                       pwl(f"Vh{level}_clk", f"{tag}_clk", [(0.0, 0), (FIRST_EDGE_NS, 1), (hold_start, 0)], rail),
                       pwl(f"Vh{level}_r", f"{tag}_r", [(0.0, 1), (RESET_END_NS, 0)], rail)]
        flop_instance(deck, netlist, tag, {"D": f"{tag}_d", "CLK": f"{tag}_clk", "R": f"{tag}_r",
                                           "Q": f"{tag}_q"})
        # start after the clock edge has passed
        window = f"from={hold_start + 0.5:g}n to={hold_end:g}n"
        deck.result(f"{tag}_low", f"min v({tag}_q) {window}")
        deck.result(f"{tag}_high", f"max v({tag}_q) {window}")

    stop = max(START_NS + FLOP_SLOT_NS * len(FLOP_VECTORS), hold_end + 0.1)
    return deck, stop, expected


def flop_figures(found: dict[str, float], expected: list[int], rail: float) -> dict[str, float]:
    errors = sum(level_error(found[f"vector_{index}"], level, rail) for index, level in enumerate(expected))
    held = sum(level_error(found[f"h{level}_low"], level, rail) or level_error(found[f"h{level}_high"], level, rail)
               for level in (0, 1))
    rise, fall = found["clock_rise"], found["clock_fall"]
    return {"function_errors": float(errors),
            "rise_ps": worst({"rise": rise}) * 1e12,
            "fall_ps": worst({"fall": fall}) * 1e12,
            "clock_to_q_ps": worst({"rise": rise, "fall": fall}) * 1e12,
            "energy_fj": -found["t_charge"] * rail / 2 * 1e15,
            "input_ff": input_capacitance(found["d_in_rise"], found["d_in_fall"], rail) * 1e15,
            "clock_ff": input_capacitance(found["clk_in_rise"], found["clk_in_fall"], rail) * 1e15,
            "hold_state_errors": float(held)}


# Setup and hold

@dataclass(frozen=True)
class Search:
    """One offset search: D moves to level at the test edge less (setup) or plus (hold) the offset."""

    name: str
    level: int
    setup: bool

    @property
    def bracket(self) -> tuple[float, float]:
        return SETUP_BRACKET_PS if self.setup else HOLD_BRACKET_PS

    def data(self, offset_ps: float) -> list[tuple[float, int]]:
        """D levels: the opposite level through the first edge, then the level under test."""
        if self.setup:
            return [(0.0, 1 - self.level), (TEST_EDGE_NS - offset_ps / 1000, self.level)]
        middle = (FIRST_EDGE_NS + CLOCK_HIGH_NS + TEST_EDGE_NS + HOLD_BRACKET_PS[0] / 1000) / 2
        return [(0.0, 1 - self.level), (middle, self.level), (TEST_EDGE_NS + offset_ps / 1000, 1 - self.level)]


SEARCHES = (Search("setup_rise", 1, True), Search("setup_fall", 0, True),
            Search("hold_rise", 1, False), Search("hold_fall", 0, False))


def search_deck(header: Path, netlist: Path, load: Path, rail: float, offsets: list[float]) -> Deck:
    deck = Deck("logic bench of flip_flop: setup and hold", header, [netlist], rail, load)
    deck.lines += [pwl("Vs_clk", "clk", [(0.0, 0), (FIRST_EDGE_NS, 1), (FIRST_EDGE_NS + CLOCK_HIGH_NS, 0),
                                         (TEST_EDGE_NS, 1), (TEST_EDGE_NS + 2 * CLOCK_HIGH_NS, 0)], rail),
                   pwl("Vs_r", "r", [(0.0, 1), (RESET_END_NS, 0)], rail)]
    for index, offset in enumerate(offsets):
        search = SEARCHES[index % len(SEARCHES)]
        tag = f"p{index}"
        supply(deck, tag)
        deck.lines.append(pwl(f"Vd_{tag}", f"{tag}_d", search.data(offset), rail))
        flop_instance(deck, netlist, tag, {"D": f"{tag}_d", "CLK": "clk", "R": "r", "Q": f"{tag}_q"})
        deck.result(f"{tag}_q", f"find v({tag}_q) at={TEST_EDGE_NS + READ_AFTER_NS:g}n")
    return deck


def captured(search: Search, value: float, rail: float) -> bool:
    """Setup passes when Q took the new level; hold passes when Q kept the level of the edge."""
    return not level_error(value, search.level, rail)


def setup_and_hold(header: Path, netlist: Path, load: Path, rail: float, folder: Path) -> dict[str, float]:
    runs = []

    def passes(offsets: list[float]) -> list[bool]:
        # the ends come as two rounds of the four searches
        deck = search_deck(header, netlist, load, rail, offsets)
        name = f"search_{len(runs)}"
        runs.append(name)
        found = read_results(command.ngspice(deck.text(TEST_EDGE_NS + READ_AFTER_NS + 0.1), folder, name), deck.keys)
        return [captured(SEARCHES[index % len(SEARCHES)], found[f"p{index}_q"], rail)
                for index in range(len(offsets))]

    # D before the edge by the offset passes when large; so does D after the edge for hold
    brackets = [search.bracket for search in SEARCHES]
    edges = bisect(passes, brackets, RESOLUTION_PS)
    found = dict(zip((search.name for search in SEARCHES), edges))
    return {"setup_ps": max(found["setup_rise"], found["setup_fall"]),
            "hold_ps": max(found["hold_rise"], found["hold_fall"])}


# Run and read

def measure(cell: str, header: Path, netlist: Path, folder: Path, load: Path = LOAD_NETLIST,
            rail: float = 1.8) -> dict[str, float]:
    if cell not in NAMES:
        raise ValueError(f"unknown cell {cell}; the bench knows {', '.join(NAMES)}")
    check_netlist(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)
    if cell == FLOP:
        deck, stop, expected = flop_deck(header, netlist, load, rail, folder)
        found = read_results(command.ngspice(deck.text(stop), folder, cell), deck.keys)
        result = flop_figures(found, expected, rail)
        timing = setup_and_hold(header, netlist, folder / "load.spice", rail, folder)
        result.update({key: timing[key] for key in ("setup_ps", "hold_ps")})
        return result
    entry = CELLS[cell]
    deck, stop, expected = combinational_deck(entry, header, netlist, load, rail, folder)
    found = read_results(command.ngspice(deck.text(stop), folder, cell), deck.keys)
    return combinational_figures(entry, found, expected, rail)


def main(argv: list[str] | None = None) -> int:
    words = list(sys.argv[1:] if argv is None else argv)
    cells = [word for word in words if not word.startswith("-") and word in NAMES]
    if len(cells) != 1:
        print(f"logic: name one cell of {', '.join(NAMES)}", file=sys.stderr)
        return 2
    cell = cells[0]
    words.remove(cell)
    arguments = command.arguments("logic", words, load={
        "default": str(LOAD_NETLIST), "help": "netlist of inverter_x1, the load of flip_flop and plate_driver"})
    if arguments is None:
        return 1
    if cell in (FLOP, "plate_driver") and not Path(arguments.load).is_file():
        print(f"logic: no load netlist {arguments.load}; run make schematics", file=sys.stderr)
        return 1
    print(f"logic: {cell} on {arguments.netlist}", file=sys.stderr, flush=True)
    try:
        rail = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        result = measure(cell, Path(arguments.header), Path(arguments.netlist), Path(arguments.folder),
                         Path(arguments.load), rail)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return command.report(result)


if __name__ == "__main__":
    sys.exit(main())
