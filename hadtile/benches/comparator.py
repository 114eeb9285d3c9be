"""Comparator bench"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from hadtile import spice
from hadtile.benches import command
from hadtile.sizing.comparator_decks import HELD, latch_threshold_bench, timing_bench
from hadtile.sizing.comparator_plan import INDUCTOR_H, OUTPUT_LOAD_F, VALID_LOAD_F
from hadtile.spice import LSB_V, VDD

CELL = "comparator"

# Lowest and highest common mode of the decisions under split-capacitor switching
COMMON_MODES_V = (0.900, 0.957)
LEVELS = ("low", "high")

# Strobe from the operating point with CLK low, decision read at the end. The
# read waits 2 ns, because a decision of a few uV at ss_cold passes the latch
# and the output buffers well after the 0.5 LSB decision time.
STROBE_PS = 100
EDGE_PS = 20
DECIDE_NS = 2.0
STEP_PS = 10

# Bisection over the differential input
BRACKET_V = 0.06
HALVINGS = 16

# Static case of the sizing report: CLK high, inputs at the common mode, and
# DP, DN and both latch nodes held at VDD through inductors that are open
# across the band, so that only the input pair drives its drains. The band
# ends at 1 / (2 T), T the integration time of a 0.5 LSB decision in the same
# corner.
NOISE_START_HZ = 1e3
NOISE_POINTS = 20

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


def loads(suffix: str = "") -> list[str]:
    """The SAR logic's loads on the outputs and VALID."""
    return [f"Cloadp{suffix} outp{suffix} 0 {OUTPUT_LOAD_F:g}", f"Cloadn{suffix} outn{suffix} 0 {OUTPUT_LOAD_F:g}",
            f"Cloadv{suffix} valid{suffix} 0 {VALID_LOAD_F:g}"]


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


def deck(header: Path, netlist: Path) -> str:
    lines = ["* comparator bench: offset at two common modes",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "Vd vd 0 dc 0"]
    lines += inputs(COMMON_MODES_V[0])
    lines += [f"Vclk clk 0 dc 0 pulse(0 {VDD:g} {STROBE_PS}p {EDGE_PS}p {EDGE_PS}p 10n 20n)",
              instance(netlist, CELL, "Xc", comparator_nodes())]
    lines += loads() + [".control", "set num_threads=1"]
    for level in range(len(COMMON_MODES_V)):
        lines += search(level)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_deck(header: Path, netlist: Path) -> str:
    """The sizing report's decision at 0.5 LSB, which gives the integration time."""
    benches = [latch_threshold_bench("vt"),
               timing_bench("tt", LSB_V / 2, integration=True)]
    return spice.deck_text("comparator bench: integration time",
                            [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"], benches)


def static_deck(header: Path, netlist: Path, band_hz: float) -> str:
    """One static case at each common mode, and .noise of V(DP) - V(DN) over the band."""
    lines = ["* comparator bench: .noise of the static case", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {VDD:g}", f"Vclk clk 0 {VDD:g}"]
    control = [".control", "set num_threads=1"]
    for level, common_mode in enumerate(COMMON_MODES_V):
        tag = f"s{level}"
        nodes = dict(comparator_nodes(), INP=f"inp{level}", INN=f"inn{level}", OUTP=f"outp{level}",
                     OUTN=f"outn{level}", VALID=f"valid{level}")
        lines += [f"Vcm{level} cm{level} 0 {common_mode:g}", f"Vd{level} vd{level} 0 dc 0 ac 1",
                  f"Ep{level} inp{level} cm{level} vd{level} 0 0.5",
                  f"En{level} inn{level} cm{level} vd{level} 0 -0.5",
                  instance(netlist, CELL, f"X{tag}", nodes)]
        lines += loads(str(level))
        lines += [f"L{tag}{node} x{tag}.{node} vdd {INDUCTOR_H:g}" for node in HELD]
    for level in range(len(COMMON_MODES_V)):
        control += [f"noise v(xs{level}.dp, xs{level}.dn) Vd{level} dec {NOISE_POINTS} {NOISE_START_HZ:g} "
                    f"{band_hz:.6e}",
                    f'echo "bench noise_{level} $&inoise_total"', "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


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


def wanted() -> list[str]:
    return [f"{kind}_{level}" for level in range(len(COMMON_MODES_V)) for kind in ("below", "above", "offset")]


def band(integration: float) -> float:
    """The upper edge of the noise band from the integration time."""
    if not 1e-12 < integration < 1e-9:
        raise ValueError(f"integration time {integration:g} s is not between 1 ps and 1 ns")
    return 0.5 / integration


def bracketed(below: float, above: float, level: str) -> None:
    """Both ends of the search must give full decisions, low at the lower end and high at the upper."""
    if not (below < -VDD / 2 and above > VDD / 2):
        raise ValueError(f"the bisection does not bracket the offset at the {level} common mode: "
                         f"outputs {below:+.3f} V at {-BRACKET_V * 1e3:g} mV and "
                         f"{above:+.3f} V at {BRACKET_V * 1e3:+g} mV")


def noise_figures(found: dict[str, float]) -> dict[str, float]:
    result = {}
    for level, name in enumerate(LEVELS):
        value = found[f"noise_{level}"]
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
    found = values(command.ngspice(deck(header, netlist), folder, "comparator"), wanted())
    integration = spice.read_results(command.ngspice(timing_deck(header, netlist), folder, "integration"),
                                      ["tt_integration", "tt_decision"])
    upper = band(integration["tt_integration"])
    found.update(values(command.ngspice(static_deck(header, netlist, upper), folder, "static"),
                        [f"noise_{level}" for level in range(len(COMMON_MODES_V))]))
    result = figures(found)
    result["decision_ns"] = integration["tt_decision"] * 1e9
    result["integration_ps"] = integration["tt_integration"] * 1e12
    result["noise_band_ghz"] = upper * 1e-9
    return result


def main(argv: list[str] | None = None) -> int:
    arguments = command.arguments("comparator", argv)
    if arguments is None:
        return 1

    print(f"comparator: ngspice on {arguments.netlist}", file=sys.stderr, flush=True)
    try:
        result = measure(Path(arguments.header), Path(arguments.netlist), Path(arguments.folder))
    except (ValueError, RuntimeError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    return command.report(result)


if __name__ == "__main__":
    sys.exit(main())
