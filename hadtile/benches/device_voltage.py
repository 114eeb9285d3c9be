"""Device voltage bench"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtile.benches import command, sar, voltage_check, waveforms
from hadtile.benches.clock import CLOCK, transient
from hadtile.benches.comparator import instance
from hadtile.spice import DAC_NETLIST, LSB_V, VCM, VDD
from hadtile.blocks.bootstrap import DEEP_WELLS

SWITCH = "bootstrap_switch"
DAC = "dac"
LOAD_F = 176.9e-15
FULL_SCALE_V = 0.81
MEASURED_PERIODS = 2
CODES = (0, 15, 240, 255)

# SAR sequence after the sampling instant: the first bit switches after the
# first decision, the others one bit cycle apart. The plates return to their
# tracking levels as CLKS starts to rise.
FIRST_SWITCH_NS = 2.5
CYCLE_NS = 4.5


@dataclass
class Bench:
    lines: list[str]
    devices: list[voltage_check.Device]
    bridges: list[str]
    tracks: list[tuple[str, str, str]]  # case, input node, output node of each switch case


def pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    return f"{name} {node} 0 pwl({' '.join(f'{time:.4f}n {value:g}' for time, value in points)})"


# Switch cases

def step_points(start: float, end: float) -> list[tuple[float, float]]:
    """A full-scale step in the middle of the hold phase of each period but the last."""
    points = [(0.0, start)]
    for period in range(MEASURED_PERIODS):
        at = CLOCK.sample_ns(period) + CLOCK.hold_ns / 2
        level = end if points[-1][1] == start else start
        points += [(at, points[-1][1]), (at + CLOCK.edge_ns, level)]
    return points


def switch_inputs() -> dict[str, list[str]]:
    """Sources of each case: the rails both ways round, and a full-scale step each way."""
    low, high = VCM - FULL_SCALE_V, VCM + FULL_SCALE_V
    return {
        "rails_p0_n18": ["Vrails_p0_n18_inp rails_p0_n18_inp 0 0", f"Vrails_p0_n18_inn rails_p0_n18_inn 0 {VDD:g}"],
        "rails_p18_n0": [f"Vrails_p18_n0_inp rails_p18_n0_inp 0 {VDD:g}", "Vrails_p18_n0_inn rails_p18_n0_inn 0 0"],
        "step": [pwl("Vstep_inp", "step_inp", step_points(low, high)),
                 pwl("Vstep_inn", "step_inn", step_points(high, low))],
    }


# DAC cases

def code_input(code: int) -> float:
    """Differential input of a code: the rails at codes 0 and 255, the code's centre otherwise."""
    if code in (0, sar.CODES - 1):
        return VDD if code else -VDD
    return (code + 0.5 - sar.CODES / 2) * LSB_V


def plate_levels(code: int, side: int) -> dict[str, list[float]]:
    """Each bottom plate's level while tracking and after every switched bit of a code."""
    nets = sar.DAC[side]
    levels = {}
    for _, high, low in nets.bits:
        levels[high] = [sar.VREF if low else 0.0]
        if low:
            levels[low] = [0.0]
    for step, (_, high, low) in enumerate(nets.bits):
        positive_higher = bool(code >> (7 - step) & 1)
        own_higher = positive_higher if side == 0 else not positive_higher
        for net in levels:
            levels[net].append(levels[net][-1])
        # the higher side's VREF half falls, the lower side's VSS half or single bit rises
        if low is None:
            if not own_higher:
                levels[high][-1] = sar.VREF
        elif own_higher:
            levels[high][-1] = 0.0
        else:
            levels[low][-1] = sar.VREF
    return levels


def plate_points(levels: list[float]) -> list[tuple[float, float]]:
    """The SAR sequence in the dummy conversion and every measured one, and the return while tracking."""
    points = [(0.0, levels[0])]

    def move(at: float, level: float) -> None:
        if level != points[-1][1]:
            points.extend([(at, points[-1][1]), (at + CLOCK.edge_ns, level)])

    for period in range(MEASURED_PERIODS + 1):
        start = CLOCK.sample_ns(period) + FIRST_SWITCH_NS
        for step, level in enumerate(levels[1:]):
            move(start + step * CYCLE_NS, level)
        move(CLOCK.rise_ns(period + 1), levels[0])
    return points


def dac_nodes(code: int) -> dict[str, str]:
    nodes = {}
    for nets in sar.DAC:
        for net in [nets.top, nets.bridge] + nets.msb_bits + nets.lsb_bits:
            nodes[net] = f"c{code}_{net.lower()}"
    nodes.update({"VCM": "vcm", "RESET": "clks", "VSS": "0"})
    return nodes


def dac_inputs(code: int) -> list[str]:
    """Inputs and bottom plates of one code."""
    prefix = f"c{code}"
    differential = code_input(code)
    lines = [f"V{prefix}_inp {prefix}_inp 0 {VCM + differential / 2:.6g}",
             f"V{prefix}_inn {prefix}_inn 0 {VCM - differential / 2:.6g}"]
    for side in range(len(sar.DAC)):
        for net, levels in plate_levels(code, side).items():
            lines.append(pwl(f"V{prefix}_{net.lower()}", f"{prefix}_{net.lower()}", plate_points(levels)))
    return lines


# Deck

def switches(switch: Path, prefix: str, case: str, outputs: dict[str, str],
             deep_wells: dict[str, str]) -> tuple[list[str], list]:
    """One switch a side from the case's inputs to the given output nodes.

    deep_wells maps the body net of each isolated p-well to the net of its
    deep n-well, as the cell's layout draws them.
    """
    lines, found = [], []
    for side, output in outputs.items():
        name = f"Xs_{prefix}_{side}"
        nodes = {"CLKS": "clks", "CLKSB": "clksb", "IN": f"{prefix}_in{side}", "OUT": output,
                 "VDD": "vdd", "VSS": "0"}
        lines.append(instance(switch, SWITCH, name, nodes))
        devices = voltage_check.devices(switch, SWITCH, name, nodes, case)
        bench_nodes = {net: nodes[net].lower() if net in nodes else f"{name}.{net}".lower()
                       for pair in deep_wells.items() for net in pair}
        found += devices + voltage_check.isolated_wells(devices, deep_wells, bench_nodes)
    return lines, found


def bench(switch: Path, dac: Path, deep_wells: dict[str, str] = DEEP_WELLS) -> Bench:
    lines = [f"Vdd vdd 0 {VDD:g}", f"Vvcm vcm 0 {VCM:g}"] + CLOCK.sources()
    found = []

    # switch cases, loaded by the MSB node
    tracks = []
    for case, sources in switch_inputs().items():
        outputs = {side: f"{case}_out{side}" for side in ("p", "n")}
        tracks += [(f"{case}_{side}", f"{case}_in{side}", node) for side, node in outputs.items()]
        more, devices = switches(switch, case, case, outputs, deep_wells)
        lines += sources + more + [f"Cl_{case}_{side} {node} 0 {LOAD_F:g}" for side, node in outputs.items()]
        found += devices

    # dac cases, each top node sampled by its own switch
    bridges = []
    for code in CODES:
        nodes = dac_nodes(code)
        case = f"code_{code}"
        more, devices = switches(switch, f"c{code}", case, {"p": nodes["TOPP"], "n": nodes["TOPN"]}, deep_wells)
        lines += dac_inputs(code) + more + [instance(dac, DAC, f"Xd_c{code}", nodes)]
        found += devices + voltage_check.devices(dac, DAC, f"Xd_c{code}", nodes, case)
        bridges += [nodes[nets.bridge] for nets in sar.DAC]
    return Bench(lines, found, bridges, tracks)


def deck(header: Path, switch: Path, dac: Path, setup: Bench) -> str:
    saved = sorted({node for device in setup.devices for node in device.nodes if node != "0"})
    lines = ["* device voltage bench: bootstrap_switch and dac", f".include {Path(header).resolve()}",
             f".include {Path(switch).resolve()}", f".include {Path(dac).resolve()}"]
    lines += setup.lines
    lines += [".control", "set num_threads=1", f"save {' '.join(f'v({node})' for node in saved)}",
              transient(CLOCK.stop_ns(MEASURED_PERIODS)), "write device_voltage.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def track_error(tracks: list[tuple[str, str, str]], waves: waveforms.Waves) -> tuple[float, str]:
    """The largest |OUT - IN| of a switch case at the end of each measured tracking phase, in LSB."""
    if not tracks:
        raise ValueError("no switch case to judge")
    ends = [CLOCK.fall_ns(period) * 1e-9 for period in range(1, MEASURED_PERIODS + 1)]
    if ends[-1] > waves.time[-1] or ends[0] < waves.time[0]:
        raise ValueError(f"the waveforms from {waves.time[0]:g} to {waves.time[-1]:g} s miss a tracking phase")
    worst_value, worst_where = -1.0, ""
    for case, input_node, output_node in sorted(tracks):
        error = np.abs(np.interp(ends, waves.time, waves.voltage(output_node))
                       - np.interp(ends, waves.time, waves.voltage(input_node))) / LSB_V
        at = int(np.argmax(error))
        if error[at] > worst_value:
            worst_value, worst_where = float(error[at]), f"case {case}, tracking ending at {ends[at] * 1e9:.3f} ns"
    return worst_value, worst_where


def figures(setup: Bench, waves: waveforms.Waves) -> tuple[dict[str, float], list[str]]:
    """Printed figures, and the lines that name the worst device and case of each."""
    measured = waves.window(CLOCK.measure_ns * 1e-9)
    result, notes = {}, []
    groups = {"": setup.devices,
              "switch_": [device for device in setup.devices if device.name.startswith("xs_")],
              "dac_": [device for device in setup.devices if device.name.startswith("xd_")]}
    for group, members in groups.items():
        found = voltage_check.check(members, measured)
        if "forward" not in found:
            raise ValueError(f"no junction among the {group or 'bench'} devices")
        result[f"max_terminal_{group}v"] = found["terminal"].value
        result[f"max_forward_{group}v"] = found["forward"].value
        if not group:
            notes += [f"max_terminal_v {found['terminal'].describe()}",
                      f"max_forward_v {found['forward'].describe()}"]
    result["track_error_lsb"], where = track_error(setup.tracks, measured)
    notes.append(f"track_error_lsb {result['track_error_lsb']:.4f} LSB on {where}")
    bridge = [measured.voltage(node) for node in setup.bridges]
    result["bridge_high_v"] = max(float(values.max()) for values in bridge)
    result["bridge_low_v"] = min(float(values.min()) for values in bridge)
    return result, notes


def measure(header: Path, switch: Path, dac: Path, folder: Path,
            deep_wells: dict[str, str] = DEEP_WELLS) -> tuple[dict[str, float], list[str]]:
    setup = bench(switch, dac, deep_wells)
    command.ngspice(deck(header, switch, dac, setup), folder, "device_voltage")
    return figures(setup, waveforms.read(Path(folder) / "device_voltage.raw"))


def main(argv: list[str] | None = None) -> int:
    arguments = command.arguments("device_voltage", argv, files=("header", "netlist", "dac"),
                                  dac={"default": str(DAC_NETLIST), "help": f"extracted dac; default {DAC_NETLIST}"})
    if arguments is None:
        return 1

    print(f"device_voltage: {SWITCH} {arguments.netlist}, dac {arguments.dac}", file=sys.stderr, flush=True)
    try:
        result, notes = measure(Path(arguments.header), Path(arguments.netlist), Path(arguments.dac),
                                Path(arguments.folder))
    except (ValueError, RuntimeError) as error:
        print(f"device_voltage: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"device_voltage: {note}", file=sys.stderr)
    return command.report(result)


if __name__ == "__main__":
    sys.exit(main())
