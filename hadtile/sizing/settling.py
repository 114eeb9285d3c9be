"""DAC settling and delay chain sizing"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtile import extraction, spice
from hadtile.benches import command, sar, weights
from hadtile.benches.comparator import instance
from hadtile.benches.logic import OPTIONS as DELAY_OPTIONS
from hadtile.benches.logic import check_netlist
from hadtile.markdown import ROOT, relative, table
from hadtile.sizing import logic
from hadtile.sizing.network import mim_scale
from hadtile.spice import DAC_NETLIST, SS_COLD, SS_HOT, VCM, VDD, Bench, Corner, result_line

REPORT = ROOT / "doc" / "settling_sizing.md"
DRIVER_NETLIST = ROOT / "tests" / "cases" / "plate_driver.extracted.spice"
DELAY_NETLIST = ROOT / "tests" / "cases" / "delay_cell.extracted.spice"
FOLDER = Path("build") / "settling"
CORNERS = (SS_COLD, SS_HOT)

SETTLED_LSB = 0.05

# Decision of the extracted comparator with its output buffers and the logic's loads, doc/benches.md
DECISION_NS = {"ss_cold": 1.490, "ss_hot": 1.272}
# flip_flop clock to Q and plate_driver into a fanout of four, doc/logic_cells.md.
# That report gives the driver at tt and ss_cold only, so ss_hot takes the
# slowest edge of all five corners.
CLOCK_TO_Q_PS = {"ss_cold": 347, "ss_hot": 321}
DRIVER_DELAY_PS = {"ss_cold": 59, "ss_hot": 70}
COMPARATOR_RESET_NS = 0.5
FIRST_STROBE_NS = 1.5
DECISIONS = 8
PLAN_NS = 37.5
LIMIT_NS = 45.0
BUDGET_NS = {"decision": 1.0, "register": 1.0, "settling": 2.0, "reset": 0.5}

# Delay chain: taps 1 to CHAIN_STAGES, the last tap loaded by one more cell
CHAIN_STAGES = 10
CHAIN_RISE_NS = 1.0
CHAIN_FALL_NS = 9.0
CHAIN_STOP_NS = 16.0
# VALID rises and the cells do not invert, so the chain is sized and counted on its rising edge
CHAIN_EDGE = "rise"

# Step bench: bridge reset as the weights bench does it, then one plate step
STEP_NS = 2.0
WINDOW_NS = 6.0
EDGE_PS = 50
PLAN_TAU_NS = 0.28


# Bottom plates

@dataclass(frozen=True)
class Plate:
    net: str
    top: str
    weight: int
    edge: str
    farads: float


def net_capacitance(extracted: extraction.Extraction, net: str, cap: str) -> float:
    """Everything on one net, with its MiM units at the corner's MiM section."""
    if net not in extracted.ports:
        raise ValueError(f"{extracted.name or 'netlist'} has no port {net}")
    total = sum(value for pair, value in extracted.pairs.items() if net in pair)
    for device in extracted.mims:
        if net in (device.top, device.bottom):
            total += (extraction.mim_farads(device.width_um, device.length_um, cap)
                      - extraction.mim_farads(device.width_um, device.length_um))
    if not total > 0:
        raise ValueError(f"{net} carries no capacitance")
    return total


def plates(extracted: extraction.Extraction, cap: str) -> list[Plate]:
    """Each bottom-plate net with the edge it takes when its bit is decided."""
    found = []
    for side in sar.DAC:
        for weight, high, low in side.bits:
            # the higher side's H half falls, the lower side's L half or single bit rises
            edges = [(high, "rise")] if low is None else [(high, "fall"), (low, "rise")]
            found += [Plate(net, side.top, weight, edge, net_capacitance(extracted, net, cap)) for net, edge in edges]
    return found


def driver_widths(path: Path) -> dict[str, float]:
    """Total nfet and pfet width of the extracted driver, which must be those of the hand figures."""
    check_netlist(path, "plate_driver")
    widths = {"nfet": 0.0, "pfet": 0.0}
    for device in extraction.load(path).transistors:
        widths["nfet" if "nfet" in device.model else "pfet"] += device.parameters["w"]
    hand = {"nfet": logic.PLATE_DRIVER.nfet_um, "pfet": logic.PLATE_DRIVER.pfet_um}
    if any(abs(widths[kind] - hand[kind]) > 1e-6 for kind in hand):
        raise ValueError(f"{path}: nfet {widths['nfet']:g} um and pfet {widths['pfet']:g} um, but the hand "
                         f"figures take {hand['nfet']:g} and {hand['pfet']:g} um")
    return widths


# Hand figures

def settling_ns(tau_ns: float, step_lsb: float) -> float:
    """Time for an exponential step to come within 0.05 LSB; a step already within needs none."""
    if not tau_ns > 0 or not step_lsb > 0:
        raise ValueError(f"time constant {tau_ns} ns and step {step_lsb} LSB must both be positive")
    return tau_ns * max(0.0, math.log(step_lsb / SETTLED_LSB))


def plate_rows(found: list[Plate], resistance: dict[str, float], drain: float) -> list[dict]:
    """Time constant and settling of each plate through the driver device that moves it."""
    rows = []
    for plate in found:
        ohms = resistance["ntriode" if plate.edge == "fall" else "ptriode"]
        tau = ohms * (plate.farads + drain) * 1e9
        rows.append({"plate": plate, "net": plate.net, "top": plate.top, "weight": plate.weight, "edge": plate.edge,
                     "load_ff": (plate.farads + drain) * 1e15, "ohms": ohms, "tau_ns": tau,
                     "constants": max(0.0, math.log(plate.weight / SETTLED_LSB)), "settle_ns": settling_ns(tau, plate.weight)})
    return rows


def worst(rows: list[dict], key: str = "settle_ns") -> dict:
    """The row of the largest figure, the first one on a tie."""
    if not rows:
        raise ValueError("no rows to pick the worst from")
    return max(rows, key=lambda row: row[key])


def bit_rows(rows: list[dict]) -> list[dict]:
    """The slowest falling and rising net of each bit over both sides."""
    found = []
    for weight in sorted({row["weight"] for row in rows}, reverse=True):
        own = [row for row in rows if row["weight"] == weight]
        edges = {edge: worst([row for row in own if row["edge"] == edge])
                 for edge in ("fall", "rise") if any(row["edge"] == edge for row in own)}
        found.append({"weight": weight, "edges": edges, "worst": worst(list(edges.values()))})
    return found


# Delay chain and bit cycle

def needed_delay_ns(settle_ns: float, clock_to_q_ps: float, driver_ps: float) -> float:
    return settle_ns + (clock_to_q_ps + driver_ps) / 1000


def stages_for(needed_ns: float, taps_ns: list[float]) -> int:
    """Fewest stages whose delay reaches the needed delay; taps_ns[k] is the delay of k + 1 stages."""
    for count, delay in enumerate(taps_ns, start=1):
        if delay >= needed_ns:
            return count
    raise ValueError(f"{len(taps_ns)} stages give {taps_ns[-1] if taps_ns else 0:.3f} ns, short of "
                     f"{needed_ns:.3f} ns")


def bit_cycle_ns(decision_ns: float, delay_ns: float, reset_ns: float = COMPARATOR_RESET_NS) -> float:
    return decision_ns + delay_ns + reset_ns


def conversion_ns(cycle_ns: float) -> float:
    return FIRST_STROBE_NS + DECISIONS * cycle_ns


# Decks

def chain_bench(path: Path, stages: int = CHAIN_STAGES) -> Bench:
    """A chain of delay cells that a rising and then a falling edge run through."""
    check_netlist(path, "delay_cell")
    rise, fall = CHAIN_RISE_NS * 1000, CHAIN_FALL_NS * 1000
    edges = f"0 0 {rise:g}p 0 {rise + EDGE_PS:g}p {VDD:g} {fall:g}p {VDD:g} {fall + EDGE_PS:g}p 0"
    netlist = [f".include {Path(path).resolve()}", f".options {DELAY_OPTIONS}", f"Vch_vdd ch_vdd 0 {VDD:g}",
               f"Vch_in ch_0 0 pwl({edges})"]
    for stage in range(1, stages + 2):
        nodes = {"A": f"ch_{stage - 1}", "Y": f"ch_{stage}", "VDD": "ch_vdd", "VSS": "0"}
        netlist.append(instance(path, "delay_cell", f"Xch_{stage}", nodes))
    control = [f"tran 5p {CHAIN_STOP_NS:g}n 0 10p"]
    keys = []
    for stage in range(1, stages + 1):
        for edge in ("rise", "fall"):
            key = f"chain_{edge}_{stage}"
            control += [f"meas tran {key} trig v(ch_0) val={VDD / 2:g} {edge}=1 "
                        f"targ v(ch_{stage}) val={VDD / 2:g} {edge}=1", result_line(key, key)]
            keys.append(key)
    return Bench("delay chain", netlist, control, keys)


def tracking_level(net: str) -> float:
    """H halves sit at VREF while tracking, L halves and single bits at VSS."""
    for side in sar.DAC:
        for _, high, low in side.bits:
            if net == high:
                return sar.VREF if low else 0.0
            if net == low:
                return 0.0
    raise ValueError(f"{net} is no bottom plate of the dac")


def step_bench(plate: Plate, dac: Path, driver: Path) -> Bench:
    """The extracted driver moves one plate of the extracted dac, the others held at their tracking levels."""
    extracted = extraction.load(dac)
    bench = weights.plan(extracted)
    check_netlist(driver, "plate_driver")
    node = weights.node
    nets = sar.DAC[0]
    reset = weights.RESET_NS * 1000
    start = tracking_level(plate.net)
    end = sar.VREF - start
    if (plate.edge == "fall") != (end < start):
        raise ValueError(f"{plate.net} {plate.edge}s, but its tracking level is {start:g} V")
    step = STEP_NS * 1000
    netlist = [f".include {Path(dac).resolve()}", f".include {Path(driver).resolve()}",
               f".options {weights.OPTIONS}",
               f"Vst_vcm {node(nets.vcm)} 0 {VCM:g}",
               f"Vst_reset {node(nets.reset)} 0 pwl(0 {VDD:g} {reset:g}p {VDD:g} {reset + 10:g}p 0)",
               f"Vst_vref st_vref 0 {sar.VREF:g}",
               f"Vst_in st_in 0 pwl(0 {end:g} {step:g}p {end:g} {step + EDGE_PS:g}p {start:g})",
               instance(driver, "plate_driver", "Xst_driver",
                        {"A": "st_in", "Y": node(plate.net), "VREF": "st_vref", "VSS": "0"})]
    for side in bench.sides:
        netlist.append(f"Rst_{side.top.lower()} {node(side.top)} {node(nets.vcm)} {weights.TOP_OHMS:g}")
    for net in bench.plates:
        if net != plate.net:
            netlist.append(f"Vst_{net.lower()} {node(net)} 0 {tracking_level(net):g}")
    netlist.append(f"Xst_dac {' '.join(node(port) for port in bench.ports)} {bench.name}")

    # read the band and the tail levels from the top node's own step
    top = f"v({node(plate.top)})"
    trigger = f"trig v(st_in) val={sar.VREF / 2:g} cross=1"
    fraction = SETTLED_LSB / plate.weight
    control = [f"tran 5p {STEP_NS + WINDOW_NS:g}n 0 10p",
               f"meas tran st_before find {top} at={STEP_NS - 0.1:g}n",
               f"meas tran st_after find {top} at={STEP_NS + WINDOW_NS - 0.1:g}n",
               "let st_step = st_after - st_before",
               f"let st_band = st_after - st_step * {fraction:.6e}",
               "let st_early = st_after - st_step * exp(-3)",
               "let st_late = st_after - st_step * exp(-6)",
               f"meas tran st_settle {trigger} targ {top} val=$&st_band cross=last",
               f"meas tran st_early_t {trigger} targ {top} val=$&st_early cross=last",
               f"meas tran st_late_t {trigger} targ {top} val=$&st_late cross=last",
               f"meas tran st_plate find v({node(plate.net)}) at={STEP_NS + WINDOW_NS - 0.1:g}n",
               "let st_tau = (st_late_t - st_early_t) / 3"]
    keys = ["st_step", "st_settle", "st_tau", "st_plate"]
    control += [result_line(key, key) for key in keys]
    return Bench(f"step of {plate.net}", netlist, control, keys)


def run(name: str, corner: Corner, benches: list[Bench]) -> dict[str, float]:
    """One ngspice run in a folder of its own."""
    folder = FOLDER / name
    print(f"ngspice {name} at {corner.name}: {', '.join(bench.name for bench in benches)}", flush=True)
    text = spice.deck_text(f"{name} at {corner.name}", spice.header_lines(corner), benches)
    stdout = command.ngspice(text, folder, name)
    return spice.read_results(stdout, [key for bench in benches for key in bench.keys])


# Figures

def corner_figures(corner: Corner, extracted: extraction.Extraction, delay: Path) -> dict:
    """Hand figures of every plate and the delay chain at one corner, from one ngspice run."""
    resistance = logic.resistance_bench(logic.PLATE_DRIVER)
    found = run(f"driver_and_chain_{corner.name}", corner, [resistance, chain_bench(delay)])
    tag = logic.PLATE_DRIVER.name
    ohms = {kind: found[f"{tag}_{kind}"] for kind in ("ntriode", "ptriode")}
    drain = logic.drain_load(logic.PLATE_DRIVER, corner)
    rows = plate_rows(plates(extracted, corner.cap), ohms, drain)
    chain = {edge: [found[f"chain_{edge}_{stage}"] * 1e9 for stage in range(1, CHAIN_STAGES + 1)]
             for edge in ("rise", "fall")}
    register = (CLOCK_TO_Q_PS[corner.name] + DRIVER_DELAY_PS[corner.name]) / 1000
    settle = worst(rows)
    return {"corner": corner, "ohms": ohms, "drain_ff": drain * 1e15, "rows": rows, "bits": bit_rows(rows),
            "worst": settle, "chain": chain, "register_ns": register,
            "needed_ns": needed_delay_ns(settle["settle_ns"], CLOCK_TO_Q_PS[corner.name],
                                         DRIVER_DELAY_PS[corner.name])}


def simulated_step(row: dict, dac: Path, driver: Path) -> dict:
    """The plate of the hand's slowest step, moved by the extracted driver at ss_cold."""
    found = run("step_ss_cold", SS_COLD, [step_bench(row["plate"], dac, driver)])
    if abs(found["st_plate"] - (0.0 if row["edge"] == "fall" else sar.VREF)) > 0.01:
        raise ValueError(f"{row['net']} ended at {found['st_plate']:.3f} V, not at its rail")
    # a step still moving at the end of the window has no final value to settle to
    if found["st_settle"] * 1e9 > WINDOW_NS / 2:
        raise ValueError(f"{row['net']} took {found['st_settle'] * 1e9:.2f} ns, over half of the "
                         f"{WINDOW_NS:g} ns window")
    return {"settle_ns": found["st_settle"] * 1e9, "tau_ns": found["st_tau"] * 1e9,
            "top_step_mv": found["st_step"] * 1e3}


def cycle_figures(entry: dict, stages: int) -> dict[str, float]:
    """Bit cycle and conversion from the budget's parts and with the chain as sized."""
    decision = DECISION_NS[entry["corner"].name]
    chain = entry["chain"][CHAIN_EDGE][stages - 1]
    budget = bit_cycle_ns(decision, entry["register_ns"] + entry["worst"]["settle_ns"])
    cycle = bit_cycle_ns(decision, chain)
    return {"chain_ns": chain, "budget_cycle_ns": budget, "budget_conversion_ns": conversion_ns(budget),
            "cycle_ns": cycle, "conversion_ns": conversion_ns(cycle)}


def figures(dac: Path = DAC_NETLIST, driver: Path = DRIVER_NETLIST, delay: Path = DELAY_NETLIST) -> dict:
    extracted = extraction.load(dac)
    weights.plan(extracted)
    driver_widths(driver)
    corners = {corner.name: corner_figures(corner, extracted, delay) for corner in CORNERS}
    cold = corners[SS_COLD.name]
    simulated = simulated_step(cold["worst"], dac, driver)

    # size the chain for the hand figure and for the simulated settling, which counts the driver's own delay
    simulated_need = simulated["settle_ns"] + CLOCK_TO_Q_PS[SS_COLD.name] / 1000
    hand_stages = stages_for(cold["needed_ns"], cold["chain"][CHAIN_EDGE])
    stages = max(hand_stages, stages_for(simulated_need, cold["chain"][CHAIN_EDGE]))
    for entry in corners.values():
        entry.update(cycle_figures(entry, stages))
    return {"dac": Path(dac), "driver": Path(driver), "delay": Path(delay), "corners": corners,
            "simulated": simulated, "simulated_need_ns": simulated_need, "hand_stages": hand_stages,
            "stages": stages}


def agreement(hand: float, simulated: float) -> float:
    """Hand over simulation."""
    if not hand > 0 or not simulated > 0:
        raise ValueError(f"hand {hand} and simulated {simulated} must both be positive")
    return hand / simulated


# Report

def number(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}f}"


def introduction(found: dict) -> list[str]:
    return [
        "# DAC settling sizing (generated by `make settling-sizing`)", "",
        "Every bottom-plate net of the dac has its own plate_driver, an inverter whose pfet source sits on VREF "
        f"(nfet {logic.PLATE_DRIVER.nfet_um:g}/{logic.PLATE_DRIVER.length_um:g} um, pfet "
        f"{logic.PLATE_DRIVER.pfet_um:g}/{logic.PLATE_DRIVER.length_um:g} um). When a bit is decided, the H half "
        "on the higher side falls through its driver's nfet, and the L half or single bit on the lower side rises "
        "through its pfet. The delay chain from VALID strobes the comparator again, so it must cover the "
        "register, the driver and the slowest of these steps.", "",
        f"The figures come from `python3 -m hadtile.sizing.settling` on {relative(found['dac'])}, "
        f"{relative(found['driver'])} and {relative(found['delay'])}, with the sky130A models under $PDK_ROOT "
        "(section ss with cap high, at -20 C for ss_cold and 85 C for ss_hot). The ngspice decks and logs are "
        "left in build/settling/. Do not edit this report by hand. Rerun `make settling-sizing` after every "
        "change to the dac, the plate driver or the delay cell, and commit the result with the change. "
        "`make settling-fixtures` renews the two cells' extractions.", ""]


def plate_section(found: dict) -> list[str]:
    cold = found["corners"][SS_COLD.name]
    lines = ["## Time constants", "",
             "A driver's time constant is its device's on-resistance times everything on the plate's net. The "
             "resistance is V/I at 50 mV across the device (`hadtile.sizing.logic`, the tail of the step). The "
             "load is the net's extracted capacitance to every other net with its MiM units at cap high, and "
             "the driver's own drains. The top node is counted as held, although it floats during a "
             "conversion, so the load is an upper bound. A step of w LSB settles to 0.05 LSB in "
             "ln(w / 0.05) time constants. Both halves of a split bit move at once, each by half of the "
             "bit's weight, so each must come within half of 0.05 LSB of its own half, which is the same ratio.", ""]
    rows = [[f"{kind}", f"{cold['ohms'][key]:.0f}"] for kind, key in (("nfet (falls)", "ntriode"),
                                                                       ("pfet (rises)", "ptriode"))]
    lines += table(["Device at ss_cold", "On-resistance (ohm)"], rows)
    lines += ["", f"The drivers' own drains add {cold['drain_ff']:.2f} fF. Each row gives the slower net of "
              "each edge over both sides, at ss_cold.", ""]
    rows = []
    for bit in cold["bits"]:
        for edge, row in bit["edges"].items():
            rows.append([str(bit["weight"]), row["net"], edge, number(row["load_ff"], 2), number(row["tau_ns"]),
                         number(row["constants"], 2), number(row["settle_ns"])])
    lines += table(["Bit (LSB)", "Net", "Edge", "Load (fF)", "Time constant (ns)", "Time constants",
                    "Settling (ns)"], rows)
    slowest = cold["worst"]
    hot = found["corners"][SS_HOT.name]["worst"]
    mim = mim_scale(SS_COLD.cap) - 1
    lines += ["", f"The slowest step is {slowest['net']} of bit {slowest['weight']} ({slowest['edge']}), with a "
              f"time constant of {number(slowest['tau_ns'])} ns that settles in {number(slowest['settle_ns'])} ns "
              f"at ss_cold. At ss_hot the slowest is {hot['net']} ({hot['edge']}), "
              f"{number(hot['tau_ns'])} ns and {number(hot['settle_ns'])} ns. The plan took 40 fF for a half of bit "
              f"64, but its net carries {number(slowest['load_ff'], 1)} fF with the driver at cap high, because "
              f"the MiM is {100 * mim:.0f} % above nominal there and the net also couples to its other half, "
              "its neighbours and VSS."]
    slower = [found["corners"][name]["worst"] for name in (SS_COLD.name, SS_HOT.name)]
    tau_met = all(row["tau_ns"] <= PLAN_TAU_NS for row in slower)
    settle_met = all(row["settle_ns"] <= BUDGET_NS["settling"] for row in slower)
    lines[-1] += (f" At both corners the time constant {'meets' if tau_met else 'misses'} the plan's "
                  f"{PLAN_TAU_NS:g} ns, and the settling {'meets' if settle_met else 'misses'} its "
                  f"{BUDGET_NS['settling']:g} ns.")
    lines.append("")
    return lines


def chain_section(found: dict) -> list[str]:
    cold, hot = found["corners"][SS_COLD.name], found["corners"][SS_HOT.name]
    lines = ["## Delay chain", "",
             "After VALID rises, the flip-flop of the bit takes the decision, its plate_driver switches and "
             "the slowest plate settles. The flip-flop's clock to Q "
             f"({CLOCK_TO_Q_PS['ss_cold']} ps) and the driver's delay into a fanout of four "
             f"({DRIVER_DELAY_PS['ss_cold']} ps) at ss_cold come from the report SAR logic cells (`make logic-report` "
             "at commit a735d38), which gives the driver at tt and ss_cold only, so ss_hot takes its slowest edge "
             f"over five corners ({DRIVER_DELAY_PS['ss_hot']} ps). The chain's delay is simulated on a chain of "
             "extracted delay cells, each tap loaded by the next cell, from the input's 50 % point to the tap's. "
             "That report's 559 / 574 ps a cell at ss_cold are into a fanout of four, so a stage here is faster. "
             "Delay cells do not invert, so the rising edge of VALID leaves the chain as a rising edge, and that "
             "edge sizes the chain.", ""]
    rows = [[str(stage)] + [number(found["corners"][name]["chain"][edge][stage - 1])
                            for name in (SS_COLD.name, SS_HOT.name) for edge in ("rise", "fall")]
            for stage in range(1, CHAIN_STAGES + 1)]
    lines += table(["Stages", "Rise at ss_cold (ns)", "Fall at ss_cold (ns)", "Rise at ss_hot (ns)",
                    "Fall at ss_hot (ns)"], rows)
    simulated = found["simulated"]
    lines += ["", f"The chain must give {number(cold['needed_ns'])} ns at ss_cold (settling "
              f"{number(cold['worst']['settle_ns'])} ns, register and driver {number(cold['register_ns'])} ns), "
              f"which {found['hand_stages']} stages reach."]
    if found["stages"] > found["hand_stages"]:
        lines[-1] += (f" The simulated step below settles in {number(simulated['settle_ns'])} ns from the "
                      f"driver's input, so it needs {number(found['simulated_need_ns'])} ns with the clock to Q, "
                      f"and the chain therefore takes {found['stages']} stages.")
    else:
        lines[-1] += (f" The simulated step below needs {number(found['simulated_need_ns'])} ns with the clock "
                      f"to Q, which the same stages cover.")
    lines[-1] += (f" With {found['stages']} stages the chain gives {number(cold['chain_ns'])} ns at ss_cold and "
                  f"{number(hot['chain_ns'])} ns at ss_hot, where the step needs "
                  f"{number(hot['needed_ns'])} ns by hand.")
    if hot["chain_ns"] < hot["needed_ns"]:
        lines[-1] += " The chain sized at ss_cold does not cover ss_hot."
    lines.append("")
    return lines


def cycle_section(found: dict) -> list[str]:
    cold, hot = found["corners"][SS_COLD.name], found["corners"][SS_HOT.name]
    lines = ["## Bit cycle and conversion time", "",
             "A bit cycle is the comparator's decision, the chain and the comparator's reset. The decision is "
             "that of the extracted comparator from strobe to VALID in the report Benches (signoff run on "
             "branch buffers, 2026-12-21), with its output buffers on VALID, OUTP and OUTN and the SAR "
             "logic's loads on them. The conversion is 1.5 ns to the first strobe and eight bit "
             "cycles. The budget column is the plan's.", ""]

    def row(label: str, values: tuple, budget: str) -> list[str]:
        return [label] + [number(value) for value in values] + [budget]

    rows = [row("Comparator decision", (DECISION_NS["ss_cold"], DECISION_NS["ss_hot"]),
                f"{BUDGET_NS['decision']:.1f}"),
            row("Register and driver", (cold["register_ns"], hot["register_ns"]),
                f"{BUDGET_NS['register']:.1f}"),
            row("DAC settling, hand", (cold["worst"]["settle_ns"], hot["worst"]["settle_ns"]),
                f"{BUDGET_NS['settling']:.1f}"),
            row("Comparator reset", (COMPARATOR_RESET_NS, COMPARATOR_RESET_NS), f"{BUDGET_NS['reset']:.1f}"),
            row("Bit cycle from these parts", (cold["budget_cycle_ns"], hot["budget_cycle_ns"]),
                f"{sum(BUDGET_NS.values()):.1f}"),
            row("Conversion from these parts", (cold["budget_conversion_ns"], hot["budget_conversion_ns"]),
                f"{PLAN_NS:.1f}"),
            row(f"Chain of {found['stages']} stages", (cold["chain_ns"], hot["chain_ns"]), ""),
            row("Bit cycle with the chain", (cold["cycle_ns"], hot["cycle_ns"]), ""),
            row("Conversion with the chain", (cold["conversion_ns"], hot["conversion_ns"]), f"{PLAN_NS:.1f}")]
    lines += table(["Part (ns)", "ss_cold", "ss_hot", "Plan"], rows)
    slowest = max(cold["conversion_ns"], hot["conversion_ns"])
    verdict = lambda limit: "within" if slowest <= limit else "over"
    lines += ["", f"With the chain, the slower corner converts in {number(slowest, 2)} ns, {verdict(PLAN_NS)} "
              f"the plan's {PLAN_NS:g} ns and {verdict(LIMIT_NS)} the specification's {LIMIT_NS:g} ns."]
    reason = "covers the simulated settling and comes" if found["stages"] > found["hand_stages"] else "comes"
    lines[-1] += f" The chain gives more than the parts above because it {reason} in whole stages."
    lines.append("")
    return lines


def comparison_section(found: dict) -> list[str]:
    cold = found["corners"][SS_COLD.name]
    slowest, simulated = cold["worst"], found["simulated"]
    lines = ["## Comparison with simulation", "",
             f"The extracted plate_driver ({relative(found['driver'])}) drives {slowest['net']} of the extracted "
             f"dac at ss_cold. The other plates are held at their tracking levels, the top nodes hang on 1 GOhm "
             "to VCM, and the bridge nodes are reset to VCM until 1 ns, as in the weights bench. The driver's "
             f"input moves at {STEP_NS:g} ns with a {EDGE_PS} ps edge. The settling runs from the input's 50 % "
             f"point until {slowest['top']} stays within 0.05 LSB of the bit's {slowest['weight']} LSB, and "
             "the time constant is read from the tail between e^-3 and e^-6 of the step. The hand settling "
             "starts with the step and leaves out the driver's delay.", ""]
    rows = [["Time constant (ns)", number(slowest["tau_ns"]), number(simulated["tau_ns"]),
             f"{100 * (agreement(slowest['tau_ns'], simulated['tau_ns']) - 1):+.1f}"],
            ["Settling to 0.05 LSB (ns)", number(slowest["settle_ns"]), number(simulated["settle_ns"]),
             f"{100 * (agreement(slowest['settle_ns'], simulated['settle_ns']) - 1):+.1f}"]]
    lines += table([f"{slowest['net']} at ss_cold", "Hand", "ngspice", "Hand against ngspice (%)"], rows)
    lines += ["", f"{slowest['top']} moved by {abs(simulated['top_step_mv']):.1f} mV. The hand time constant "
              "counts the top node as held, which overstates the load, and the hand settling leaves out the "
              "start of the step, where the driver is still in saturation. tests/test_settling_sizing.py holds "
              "both within 30 % of ngspice.", ""]
    return lines


def render(found: dict) -> str:
    lines = (introduction(found) + plate_section(found) + chain_section(found) + cycle_section(found)
             + comparison_section(found))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hand sizing of the DAC settling and the delay chain")
    parser.add_argument("--dac", type=Path, default=DAC_NETLIST, help="extracted dac netlist")
    parser.add_argument("--driver", type=Path, default=DRIVER_NETLIST, help="extracted plate_driver netlist")
    parser.add_argument("--delay", type=Path, default=DELAY_NETLIST, help="extracted delay_cell netlist")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        text = render(figures(args.dac, args.driver, args.delay))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {relative(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
