"""Kickback bench"""

from __future__ import annotations

import sys
from pathlib import Path

from hadtile.benches import command, sar
from hadtile.benches.comparator import CELL, COMMON_MODES_V, LEVELS, comparator_nodes, instance, loads, values
from hadtile.benches.weights import TOP_OHMS
from hadtile.spice import DAC_NETLIST, LSB_V, VDD, VCM

# signoff gives a command the netlist of its own cell only. The dac's committed
# extraction is read, because build/extracted/dac.spice is written by signoff
# extract alone, which neither make nor make test runs.
DAC = DAC_NETLIST

RESET_FALL_PS = 500
STROBE_PS = 1000
EDGE_PS = 20
# CLK stays high for 1.5 ns and the next strobe follows 4.5 ns after the first,
# the bit cycle of the timing budget
HIGH_PS = 1500
CYCLE_PS = 4500
READ_BEFORE_PS = 10
STEP_PS = 10
# Differential inputs, applied through the top nodes' bias resistors
INPUTS_V = (LSB_V / 2, -LSB_V / 2)


def dac_nodes() -> dict[str, str]:
    nodes = {}
    for side in sar.DAC:
        nodes[side.top] = "inp" if side is sar.DAC[0] else "inn"
        nodes[side.bridge] = side.bridge.lower()
        for _, high, low in side.bits:
            nodes[high] = high.lower()
            if low:
                nodes[low] = low.lower()
    nodes.update({"VCM": "vcm", "RESET": "reset", "VSS": "0"})
    return nodes


def plates() -> list[str]:
    """Bottom plates held at their tracking levels: H halves at VREF, the rest at VSS."""
    lines = []
    for side in sar.DAC:
        for _, high, low in side.bits:
            level = sar.VREF if low else 0.0
            lines.append(f"Vk_{high.lower()} {high.lower()} 0 {level:g}")
            if low:
                lines.append(f"Vk_{low.lower()} {low.lower()} 0 0")
    return lines


def deck(header: Path, netlist: Path, dac: Path, extra: list[str] | None = None) -> str:
    lines = ["* kickback bench: comparator on the extracted dac",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {Path(dac).resolve()}",
             f"Vdd vdd 0 {VDD:g}",
             f"Vvcm vcm 0 {VCM:g}",
             f"Vreset reset 0 pwl(0 {VDD:g} {RESET_FALL_PS}p {VDD:g} {RESET_FALL_PS + EDGE_PS}p 0)",
             f"Vclk clk 0 dc 0 pulse(0 {VDD:g} {STROBE_PS}p {EDGE_PS}p {EDGE_PS}p {HIGH_PS - EDGE_PS}p {CYCLE_PS}p)",
             # the top nodes float on their bias resistors, which set their DC only
             f"Vbp biasp 0 {COMMON_MODES_V[0]:g}",
             f"Vbn biasn 0 {COMMON_MODES_V[0]:g}",
             f"Rbp inp biasp {TOP_OHMS:g}",
             f"Rbn inn biasn {TOP_OHMS:g}"]
    lines += plates() + (extra or [])
    lines += [instance(dac, "dac", "Xdac", dac_nodes()), instance(netlist, CELL, "Xc", comparator_nodes())]
    lines += loads() + [".control", "set num_threads=1"]
    before = (STROBE_PS - READ_BEFORE_PS) // STEP_PS
    after = (STROBE_PS + CYCLE_PS - READ_BEFORE_PS) // STEP_PS
    decided = (STROBE_PS + HIGH_PS - READ_BEFORE_PS) // STEP_PS
    for level, common_mode in enumerate(COMMON_MODES_V):
        for sign, differential in enumerate(INPUTS_V):
            key = f"{level}_{sign}"
            lines += [f"alter Vbp dc = {common_mode + differential / 2:.9g}",
                      f"alter Vbn dc = {common_mode - differential / 2:.9g}",
                      f"tran {STEP_PS}p {STROBE_PS + CYCLE_PS + STEP_PS}p 0 {STEP_PS}p",
                      "linearize v(inp) v(inn) v(outp) v(outn)",
                      "let top = v(inp) - v(inn)",
                      f"let kick = top[{after}] - top[{before}]",
                      f"let peak = maximum(abs(top - top[{before}]))",
                      f"let decided = v(outp)[{decided}] - v(outn)[{decided}]"]
            lines += [f'echo "bench {name}_{key} $&{name}"' for name in ("kick", "peak", "decided")]
            lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wanted() -> list[str]:
    return [f"{kind}_{level}_{sign}" for level in range(len(COMMON_MODES_V)) for sign in range(len(INPUTS_V))
            for kind in ("kick", "peak", "decided")]


def largest(kicks: dict[str, float]) -> tuple[str, float]:
    """The kick of largest magnitude, either sign."""
    key = max(kicks, key=lambda name: abs(kicks[name]))
    return key, kicks[key]


def figures(found: dict[str, float]) -> dict[str, float]:
    kicks = {}
    for level, name in enumerate(LEVELS):
        for sign, differential in enumerate(INPUTS_V):
            key = f"{level}_{sign}"
            if abs(found[f"decided_{key}"]) < VDD / 2:
                raise ValueError(f"the strobe at the {name} common mode and {differential * 1e3:+g} mV "
                                 f"did not decide: outputs {found[f'decided_{key}']:+.3f} V apart")
            kicks[f"{name}_{'plus' if differential > 0 else 'minus'}"] = found[f"kick_{key}"]
    _, worst = largest(kicks)
    result = {"lsb_mv": LSB_V * 1e3}
    for key, value in kicks.items():
        result[f"kick_{key}_mv"] = value * 1e3
    result["kick_peak_mv"] = max(found[key] for key in found if key.startswith("peak_")) * 1e3
    result["kickback_lsb"] = abs(worst) / LSB_V
    return result


def measure(header: Path, netlist: Path, dac: Path, folder: Path) -> dict[str, float]:
    text = command.ngspice(deck(header, netlist, dac), folder, "kickback")
    return figures(values(text, wanted()))


def main(argv: list[str] | None = None) -> int:
    arguments = command.arguments("kickback", argv, files=("header", "netlist", "dac"),
                                  dac={"default": str(DAC), "help": f"extracted dac netlist; default {DAC}"})
    if arguments is None:
        return 1

    print(f"kickback: dac netlist {arguments.dac}", file=sys.stderr)
    try:
        result = measure(Path(arguments.header), Path(arguments.netlist), Path(arguments.dac), Path(arguments.folder))
    except (ValueError, RuntimeError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    return command.report(result)


if __name__ == "__main__":
    sys.exit(main())
