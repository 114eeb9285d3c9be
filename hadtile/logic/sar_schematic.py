"""SAR logic schematic writer"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "xschem" / "sar_logic.sch"
SYMBOL = ROOT / "xschem" / "sar_logic.sym"

# Delay cells from the buffered VALID to the strobe gate. The chain delays
# both edges, so VALID rising to the next strobe is about twice the chain
# plus the comparator's reset. Change this number and rerun the module.
DELAY_STAGES = 2

# Split bits with two halves a side, single bits with one plate a side
SPLIT_WEIGHTS = (64, 32, 16, 4, 2)
SINGLE_WEIGHTS = (8, 1)
# Weight switched by the decision of each register, D7 first; D0 switches nothing
WEIGHTS = {7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1}
BITS = 8

# Pin offsets of each symbol, from the .sym files
PINS = {
    "inverter_x1": {"A": (-80, 0), "Y": (80, 0), "VDD": (0, -60), "VSS": (0, 60)},
    "inverter_x2": {"A": (-80, 0), "Y": (80, 0), "VDD": (0, -60), "VSS": (0, 60)},
    "delay_cell": {"A": (-80, 0), "Y": (80, 0), "VDD": (0, -60), "VSS": (0, 60)},
    "plate_driver": {"A": (-80, 0), "Y": (80, 0), "VREF": (0, -60), "VSS": (0, 60)},
    "nand2": {"A": (-80, -20), "B": (-80, 20), "Y": (80, 0), "VDD": (0, -80), "VSS": (0, 80)},
    "nor2": {"A": (-80, -20), "B": (-80, 20), "Y": (80, 0), "VDD": (0, -80), "VSS": (0, 80)},
    "flip_flop": {"D": (-80, -40), "CLK": (-80, 0), "R": (-80, 40), "Q": (80, 0), "VDD": (0, -100),
                  "VSS": (0, 100)},
}
DEVICES = {"inverter_x1": 2, "inverter_x2": 2, "delay_cell": 4, "plate_driver": 2, "nand2": 4, "nor2": 4,
           "flip_flop": 18}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: dict[str, str]


def plates() -> list[str]:
    names = []
    for side in "PN":
        for weight in (64, 32, 16, 8, 4, 2, 1):
            names += [f"B{weight}{side}"] if weight in SINGLE_WEIGHTS else [f"B{weight}H{side}", f"B{weight}L{side}"]
    return names


PORTS = (["CLKS", "VALID", "OUTP", "OUTN", "CLKC"] + plates() + [f"D{bit}" for bit in range(BITS - 1, -1, -1)]
         + ["RDY", "VDD", "VREF", "VSS"])
INPUTS = ("CLKS", "VALID", "OUTP", "OUTN")
SUPPLIES = ("VDD", "VREF", "VSS")


def instances(stages: int = DELAY_STAGES) -> list[Instance]:
    if stages < 1:
        raise ValueError(f"the delay chain needs at least one stage, not {stages}")
    parts: list[Instance] = []

    def add(name: str, cell: str, **nodes: str) -> None:
        supply = {"VREF": "VREF"} if cell == "plate_driver" else {"VDD": "VDD"}
        parts.append(Instance(name, cell, dict(nodes, VSS="VSS", **supply)))

    # VALID buffer and the delay chain
    add("xvalid1", "inverter_x1", A="VALID", Y="validb")
    add("xvalid2", "inverter_x2", A="validb", Y="vclk")
    for stage in range(stages):
        add(f"xchain{stage}", "delay_cell", A="vclk" if stage == 0 else f"chain{stage}",
            Y="valid_late" if stage == stages - 1 else f"chain{stage + 1}")

    # strobe gate: CLKC high once sampling is over, until the delayed decision or the last bit
    add("xsample", "delay_cell", A="CLKS", Y="clks_late")
    add("xgo", "nor2", A="clks_late", B="ready", Y="go")
    add("xlate", "inverter_x1", A="valid_late", Y="valid_lateb")
    add("xstrobe", "nand2", A="go", B="valid_lateb", Y="clkcb")
    add("xclkc", "inverter_x2", A="clkcb", Y="CLKC")

    # thermometer sequencer, one stage a decision
    for step in range(1, BITS + 1):
        data = "VDD" if step == 1 else f"step{step - 1}"
        output = "ready" if step == BITS else f"step{step}"
        add(f"xstep{step}", "flip_flop", D=data, CLK="vclk", R="CLKS", Q=output)
    add("xready1", "inverter_x1", A="ready", Y="readyb")
    add("xready2", "inverter_x2", A="readyb", Y="RDY")

    # decision registers, clocked as the sequencer reaches each bit
    for bit in range(BITS - 1, -1, -1):
        step = BITS - bit
        clock = "ready" if step == BITS else f"step{step}"
        add(f"xp{bit}", "flip_flop", D="OUTP", CLK=clock, R="CLKS", Q=f"D{bit}")
        if bit in WEIGHTS:
            add(f"xn{bit}", "flip_flop", D="OUTN", CLK=clock, R="CLKS", Q=f"n{bit}")
            add(f"xpb{bit}", "inverter_x1", A=f"D{bit}", Y=f"pb{bit}")
            add(f"xnb{bit}", "inverter_x1", A=f"n{bit}", Y=f"nb{bit}")

    # plate drivers: the higher side's H half falls, the lower side's L half or single plate rises
    for bit, weight in WEIGHTS.items():
        if weight in SPLIT_WEIGHTS:
            add(f"xh{weight}p", "plate_driver", A=f"D{bit}", Y=f"B{weight}HP")
            add(f"xl{weight}p", "plate_driver", A=f"nb{bit}", Y=f"B{weight}LP")
            add(f"xh{weight}n", "plate_driver", A=f"n{bit}", Y=f"B{weight}HN")
            add(f"xl{weight}n", "plate_driver", A=f"pb{bit}", Y=f"B{weight}LN")
        else:
            add(f"x{weight}p", "plate_driver", A=f"nb{bit}", Y=f"B{weight}P")
            add(f"x{weight}n", "plate_driver", A=f"pb{bit}", Y=f"B{weight}N")
    return parts


def device_count(stages: int = DELAY_STAGES) -> int:
    return sum(DEVICES[part.cell] for part in instances(stages))


# xschem text

HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
COLUMN = 400
ROW = 300
PER_ROW = 8


def label(x: int, y: int, net: str, index: int, right: bool) -> str:
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic_text(stages: int = DELAY_STAGES) -> str:
    lines = [HEADER.rstrip("\n")]
    count = 0
    for position, part in enumerate(instances(stages)):
        x = (position % PER_ROW) * COLUMN
        y = (position // PER_ROW) * ROW
        lines.append(f"C {{{part.cell}.sym}} {x} {y} 0 0 {{name={part.name}}}")
        for pin, (dx, dy) in PINS[part.cell].items():
            count += 1
            lines.append(label(x + dx, y + dy, part.nodes[pin], count, dx > 0))
    for index, port in enumerate(PORTS):
        kind = "ipin" if port in INPUTS else ("iopin" if port in SUPPLIES else "opin")
        lines.append(f"C {{{kind}.sym}} -400 {index * 40 - 2000} 0 0 {{name=p{index + 1} lab={port}}}")
    lines.append(f"T {{SAR logic. CLKS high clears every register. Each rising VALID advances the thermometer "
                 f"sequencer, whose new stage clocks OUTP and OUTN into the bit's registers and moves its "
                 f"plates. CLKC falls and rises again {stages} delay_cell stage(s) after each edge of "
                 f"VALID.}} -400 -2200 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def symbol_text() -> str:
    inputs = [port for port in PORTS if port in INPUTS]
    outputs = [port for port in PORTS if port not in INPUTS and port not in SUPPLIES]
    height = 20 * max(len(inputs), len(outputs)) + 40
    lines = ["v {xschem version=3.4.7 file_version=1.2\n}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {height} 100 {height} {{}}",
             f"L 4 -100 -20 -100 {height} {{}}", f"L 4 100 -20 100 {height} {{}}"]
    for port in PORTS:
        if port in INPUTS:
            y = 20 * inputs.index(port) + 20
            lines += [f"L 4 -120 {y} -100 {y} {{}}", f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir=in}}",
                      f"T {{{port}}} -95 {y - 7} 0 0 0.2 0.2 {{}}"]
        elif port in SUPPLIES:
            x = -40 + 40 * SUPPLIES.index(port)
            y = -40 if port != "VSS" else height + 20
            edge = -20 if port != "VSS" else height
            lines += [f"L 4 {x} {y} {x} {edge} {{}}",
                      f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} {x + 5} {edge + (3 if port != 'VSS' else -17)} 0 0 0.2 0.2 {{}}"]
        else:
            y = 20 * outputs.index(port) + 20
            lines += [f"L 4 100 {y} 120 {y} {{}}", f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={port} dir=out}}",
                      f"T {{{port}}} 95 {y - 7} 0 1 0.2 0.2 {{}}"]
    lines += ["T {@symname} -45 -47 0 0 0.25 0.25 {}", "T {@name} 105 -40 0 0 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write xschem/sar_logic.sch and .sym")
    parser.add_argument("--stages", type=int, default=DELAY_STAGES)
    args = parser.parse_args(argv)
    SCHEMATIC.write_text(schematic_text(args.stages))
    SYMBOL.write_text(symbol_text())
    print(f"sar_logic: {len(instances(args.stages))} instances, {device_count(args.stages)} devices, "
          f"{args.stages} delay stage(s) -> {SCHEMATIC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
