"""Comparator bench"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtile import kit
from hadtile.sizing import LSB_V, VDD, Corner

CELL = "comparator"

# Lowest and highest common mode of the decisions under split-capacitor switching
COMMON_MODES_V = (0.900, 0.957)
LEVELS = ("low", "high")

# Strobe from the operating point with CLK low, decision read at the end
STROBE_PS = 100
EDGE_PS = 20
DECIDE_NS = 1.0
STEP_PS = 10

# Bisection over the differential input
BRACKET_V = 0.06
HALVINGS = 16

# Static case: CLK high, inputs at the common mode, outputs at the latch's
# balance point. The band starts near the length of one 256-sample record at
# 20 MS/s, below which noise is a fixed offset within the record. It ends at
# 1 / (2 x 50 ps), the noise bandwidth of a 50 ps integration, the time that DP
# took to fall 0.5 V after the CLK edge on the stand-in at ss_cold.
NOISE_START_HZ = 1e5
NOISE_STOP_HZ = 1e10
NOISE_POINTS = 20
# A latched output pair has almost no gain, so its noise figure means nothing
BALANCE_V = 0.1

OUTPUT = re.compile(r"^bench (\S+) (\S*)\s*$", re.M)


# Netlist

def subcircuit(path: Path, cell: str) -> list[str]:
    """Ports of one subcircuit of a netlist."""
    lines: list[str] = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [line.split() for line in lines if line.split()]
    for words in heads:
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if len(words) < 3:
                raise ValueError(f"{path}: {cell} has no ports")
            if not any(other[0].lower() == ".ends" for other in heads):
                raise ValueError(f"{path}: no .ends")
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"{path}: no subcircuit {cell}")


def instance(path: Path, cell: str, name: str, nodes: dict[str, str]) -> str:
    """One instance of a subcircuit, its ports tied by name."""
    ports = subcircuit(path, cell)
    missing = [port for port in nodes if port not in ports]
    if missing:
        raise ValueError(f"{cell} lacks the ports {', '.join(missing)}")
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise ValueError(f"{cell} has ports that the bench does not drive: {', '.join(unknown)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def comparator_nodes() -> dict[str, str]:
    return {"CLK": "clk", "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn",
            "VALID": "valid", "VDD": "vdd", "VSS": "0"}


def inputs(common_mode: float) -> list[str]:
    """Supplies, and the differential source vd split evenly about the common mode."""
    return [f"Vdd vdd 0 {VDD:g}",
            f"Vcm cm 0 {common_mode:g}",
            "Ep inp cm vd 0 0.5",
            "En inn cm vd 0 -0.5"]


# Deck

def decision(name: str) -> list[str]:
    # let makes its vector in the current plot, so the value leaves as a string before the plot is dropped
    return [f"tran {STEP_PS}p {STROBE_PS + DECIDE_NS * 1000:g}p",
            "let last = length(time) - 1",
            "let out = v(outp)[last] - v(outn)[last]",
            'set out = "$&out"',
            "destroy all",
            f"let {name} = $out"]


def search(level: int) -> list[str]:
    # check both ends
    lines = [f"alter Vcm dc = {COMMON_MODES_V[level]:g}", f"alter Vd dc = {-BRACKET_V:g}"]
    lines += decision(f"below_{level}")
    lines += [f"alter Vd dc = {BRACKET_V:g}"]
    lines += decision(f"above_{level}")

    # halve the bracket
    lines += [f"let low = {-BRACKET_V:g}", f"let high = {BRACKET_V:g}",
              f"repeat {HALVINGS}", "let middle = (low + high) / 2", "alter Vd dc = middle"]
    lines += decision("sense")
    lines += ["if sense > 0", "let high = middle", "else", "let low = middle", "end", "end",
              f"let offset_{level} = (low + high) / 2"]
    lines += [f'echo "bench {name}_{level} $&{name}_{level}"' for name in ("below", "above", "offset")]
    return lines


def noise(level: int) -> list[str]:
    return [f"alter Vcm dc = {COMMON_MODES_V[level]:g}",
            "alter Vd dc = 0",
            f"alter Vclk dc = {VDD:g}",
            "op",
            f"let balance_{level} = v(outp) - v(outn)",
            f'echo "bench balance_{level} $&balance_{level}"',
            f"noise v(outp,outn) Vd dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            f'echo "bench noise_{level} $&inoise_total"',
            "destroy all",
            "alter Vclk dc = 0"]


def deck(header: Path, netlist: Path, offset: bool = True) -> str:
    lines = ["* comparator bench: offset at two common modes and .noise",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "Vd vd 0 dc 0 ac 1"]
    lines += inputs(COMMON_MODES_V[0])
    lines += [f"Vclk clk 0 dc 0 pulse(0 {VDD:g} {STROBE_PS}p {EDGE_PS}p {EDGE_PS}p 10n 20n)",
              instance(netlist, CELL, "Xc", comparator_nodes()),
              # start the static case's Newton iteration at the balance point, away from both latched states
              f".nodeset v(outp)={VDD / 2:g} v(outn)={VDD / 2:g}",
              ".control", "set num_threads=1"]
    if offset:
        for level in range(len(COMMON_MODES_V)):
            lines += search(level)
    for level in range(len(COMMON_MODES_V)):
        lines += noise(level)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run and read

def values(text: str, wanted: list[str]) -> dict[str, float]:
    """The wanted figures as ngspice printed them; a missing, unreadable or non-finite one is an error."""
    found = {}
    for name, value in OUTPUT.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"unreadable {name}: {value!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    broken = [name for name in wanted if not math.isfinite(found[name])]
    if broken:
        raise ValueError(f"{', '.join(broken)} not finite")
    return {name: found[name] for name in wanted}


def run(text: str, folder: Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log = folder / f"{name}.ngspice.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*Error", line, re.I) or "aborted" in line or "failed!" in line]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0].strip()}; see {log}")
    return result.stdout


def wanted(offset: bool = True) -> list[str]:
    kinds = ("below", "above", "offset", "balance", "noise") if offset else ("balance", "noise")
    return [f"{kind}_{level}" for level in range(len(COMMON_MODES_V)) for kind in kinds]


def bracketed(below: float, above: float, level: str) -> None:
    """Both ends of the search must give full decisions, low at the lower end and high at the upper."""
    if not (below < -VDD / 2 and above > VDD / 2):
        raise ValueError(f"the bisection does not bracket the offset at the {level} common mode: "
                         f"outputs {below:+.3f} V at {-BRACKET_V * 1e3:g} mV and "
                         f"{above:+.3f} V at {BRACKET_V * 1e3:+g} mV")


def noise_figures(found: dict[str, float]) -> dict[str, float]:
    result = {}
    for level, name in enumerate(LEVELS):
        balance, value = found[f"balance_{level}"], found[f"noise_{level}"]
        if abs(balance) > BALANCE_V:
            raise ValueError(f"the static case at the {name} common mode is latched: outputs {balance:+.3f} V apart")
        if not value > 0:
            raise ValueError(f"noise at the {name} common mode is not positive: {value:g}")
        result[f"noise_{name}_mv"] = value * 1e3
    result["noise_lsb"] = max(found[f"noise_{level}"] for level in range(len(LEVELS))) / LSB_V
    return result


def figures(found: dict[str, float]) -> dict[str, float]:
    for level, name in enumerate(LEVELS):
        bracketed(found[f"below_{level}"], found[f"above_{level}"], name)
    result = {"lsb_mv": LSB_V * 1e3}
    result.update(noise_figures(found))
    for level, name in enumerate(LEVELS):
        result[f"offset_{name}_mv"] = found[f"offset_{level}"] * 1e3
    result["offset_shift_lsb"] = abs(found["offset_1"] - found["offset_0"]) / LSB_V
    return result


def measure(header: Path, netlist: Path, folder: Path) -> dict[str, float]:
    return figures(values(run(deck(header, netlist), folder, "comparator"), wanted()))


# S-curve under transient noise

# The trnoise step of the converter bench. A 20 ps step stopped ngspice with
# "timestep too small".
TRNOISE_STEP_PS = 100
# The strobe period is no multiple of the noise step, so the strobes fall at ten
# phases spread evenly over it, as the asynchronous strobes of a conversion do.
# Every clock and level edge lies 5 ps off the noise grid, and the time step is
# held to 20 ps, because a clock edge on a noise breakpoint, or a 10 ps limit,
# stopped ngspice with "timestep too small".
SCURVE_PERIOD_PS = 530
SCURVE_RISE_PS = 205
SCURVE_WIDTH_PS = 250
SCURVE_READ_PS = 465
SCURVE_LEVEL_PS = 105
SCURVE_GRID_PS = 10
SCURVE_MAX_STEP_PS = 20
SCURVE_SIGMAS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
SCURVE_STROBES = 60
# A factor of 2 either way falls outside
SCURVE_TOLERANCE = 0.4


def trnoise_rms(noise_v: float) -> float:
    """trnoise amplitude for a decision noise of noise_v.

    The source is linear between its draws, so at moments spread evenly over a
    step its variance is 2/3 of the amplitude squared.
    """
    return noise_v * math.sqrt(3 / 2)


@dataclass
class SCurve:
    levels_v: list[float]
    ones: list[int]
    strobes: int
    mean_v: float = 0.0
    sigma_v: float = 0.0


def scurve_deck(header: Path, netlist: Path, common_mode: float, levels_v: list[float],
                trnoise_v: float, strobes: int = SCURVE_STROBES) -> str:
    hold = strobes * SCURVE_PERIOD_PS
    stop = len(levels_v) * hold

    # step each level in while the clock is low
    points = [f"0 {levels_v[0]:.9g}"]
    for index in range(1, len(levels_v)):
        start = index * hold + SCURVE_LEVEL_PS
        points += [f"{start}p {levels_v[index - 1]:.9g}", f"{start + EDGE_PS}p {levels_v[index]:.9g}"]

    lines = ["* comparator S-curve under transient noise",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"Vlevel level 0 pwl({' '.join(points)})",
             f"Vnoise vd level dc 0 trnoise({trnoise_v:.6g} {TRNOISE_STEP_PS}p 0 0)"]
    lines += inputs(common_mode)
    lines += [f"Vclk clk 0 dc 0 pulse(0 {VDD:g} {SCURVE_RISE_PS}p {EDGE_PS}p {EDGE_PS}p "
              f"{SCURVE_WIDTH_PS}p {SCURVE_PERIOD_PS}p)",
              instance(netlist, CELL, "Xc", comparator_nodes()),
              ".control", "set num_threads=1",
              f"tran {SCURVE_GRID_PS}p {stop}p 0 {SCURVE_MAX_STEP_PS}p",
              "linearize v(outp) v(outn)",
              "let out = v(outp) - v(outn)"]

    # count the ones of each level
    for index in range(len(levels_v)):
        lines += ["let ones = 0", "let strobe = 0", f"while strobe < {strobes}",
                  f"let at = floor(((strobe + {index * strobes}) * {SCURVE_PERIOD_PS} + {SCURVE_READ_PS})"
                  f" / {SCURVE_GRID_PS} + 0.5)",
                  "if out[at] > 0", "let ones = ones + 1", "end",
                  "let strobe = strobe + 1", "end",
                  f'echo "bench ones_{index} $&ones"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(curve: SCurve) -> SCurve:
    """Mean and sigma of the Gaussian whose distribution gives the fraction of ones, by maximum likelihood."""
    import numpy as np
    from scipy import optimize, stats

    levels = np.array(curve.levels_v)
    ones = np.array(curve.ones, dtype=float)
    if not 0 < ones.sum() < curve.strobes * len(levels):
        raise ValueError("the S-curve holds no transition")
    scale = float(np.ptp(levels)) or 1.0

    def cost(point):
        mean, log_sigma = point
        chance = stats.norm.cdf((levels / scale - mean) / math.exp(log_sigma))
        chance = np.clip(chance, 1e-12, 1 - 1e-12)
        return -float(np.sum(ones * np.log(chance) + (curve.strobes - ones) * np.log(1 - chance)))

    best = optimize.minimize(cost, [float(np.mean(levels)) / scale, math.log(0.25)], method="Nelder-Mead",
                             options={"xatol": 1e-6, "fatol": 1e-9})
    if not best.success:
        raise ValueError(f"the S-curve fit failed: {best.message}")
    curve.mean_v = float(best.x[0] * scale)
    curve.sigma_v = float(math.exp(best.x[1]) * scale)
    return curve


def scurve(header: Path, netlist: Path, folder: Path, common_mode: float, offset_v: float,
           noise_v: float, strobes: int = SCURVE_STROBES) -> SCurve:
    """Fraction of ones at levels about the offset, under trnoise sized from noise_v."""
    levels = [offset_v + sigmas * noise_v for sigmas in SCURVE_SIGMAS]
    text = run(scurve_deck(header, netlist, common_mode, levels, trnoise_rms(noise_v), strobes), folder, "scurve")
    found = values(text, [f"ones_{index}" for index in range(len(levels))])
    return fit(SCurve(levels, [int(found[f"ones_{index}"]) for index in range(len(levels))], strobes))


# Header for runs outside signoff

def header_lines(corner: Corner, seed: int | None = None) -> list[str]:
    """The kit's library section as plain includes, with mismatch when a seed is given.

    ngspice reads every section of sky130.lib.spice on a .lib line, which costs
    about 10 s a run, while the section's own includes load in under a second.
    """
    path = kit.kit_file("combined", "sky130.lib.spice")
    section = corner.process + ("" if seed is None else "_mm")
    match = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl {section}\s*$", path.read_text(), re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no section {section}")
    lines = [f"* {corner.name}" + ("" if seed is None else f" sample {seed}")]
    for line in match.group(1).splitlines():
        include = re.match(r'\.include\s+"?([^"\s]+)"?', line)
        if include:
            lines.append(f".include {path.parent / include.group(1)}")
        elif line.startswith(".param"):
            lines.append(line)
    if corner.cap != "nom":
        lines.append(f".include {kit.kit_file('combined', 'continuous', f'parameters_cap_{corner.cap}.spice')}")
    lines.append(f".option temp={corner.celsius:g} seed={1 if seed is None else seed}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Offset at two common modes and .noise of the comparator")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            parser.error(f"no {name}: give --{name} or run under signoff")
    for name in ("header", "netlist"):
        if not Path(getattr(arguments, name)).is_file():
            print(f"comparator: no {name} file {getattr(arguments, name)}", file=sys.stderr)
            return 1

    print(f"comparator: ngspice on {arguments.netlist}", file=sys.stderr, flush=True)
    try:
        result = measure(Path(arguments.header), Path(arguments.netlist), Path(arguments.folder))
    except (ValueError, RuntimeError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1

    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
