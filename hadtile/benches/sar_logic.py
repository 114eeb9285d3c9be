"""SAR logic bench"""

from __future__ import annotations

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtile import spice
from hadtile.benches import command, sar, waveforms
from hadtile.benches.comparator import instance, subcircuit
from hadtile.benches.logic import level_error
from hadtile.logic import sar_schematic

CELL = "sar_logic"
ROOT = Path(__file__).resolve().parents[2]
CODES_FILE = ROOT / "tests" / "cases" / "logic_codes.txt"
SCHEMATIC_NETLIST = Path("build") / "netlist" / "sar_logic.spice"
RUNS = Path("build") / "sar_logic"
BITS = 8

# Strobe to VALID at 0.5 LSB on the extracted comparator with its output buffers (doc/benches.md)
DECISION_NS = {"tt": 1.053, "ss_cold": 1.490, "ss_hot": 1.272, "ff_cold": 0.865, "ff_hot": 0.819}
# No bench measures the comparator's reset yet, so the stand-in takes the
# bit-cycle budget's 0.5 ns at every corner.
RESET_NS = 0.5

VDD = 1.8
VREF = 1.8
PERIOD_NS = 50.0
TRACK_NS = 5.0
EDGE_PS = 50.0
READ_BEFORE_NS = 0.1
MAX_STEP_PS = 50

# Each MSB or LSB unit with its wiring
UNIT_F = 10e-15
UNITS = {64: 4, 32: 2, 16: 1, 8: 1, 4: 2, 2: 1, 1: 1}
LOAD_F = 5e-15
# Decision k (from 1) switches this weight; the eighth switches none
WEIGHT_OF_DECISION = {1: 64, 2: 32, 3: 16, 4: 8, 5: 4, 6: 2, 7: 1}
SPLIT = (64, 32, 16, 4, 2)


# Codes

def read_codes(path: Path = CODES_FILE) -> list[int]:
    return sar.read_codes(path)


def decision(code: int, step: int) -> int:
    """Decision of strobe step (from 1), MSB first; 1 means the P side was higher."""
    return (code >> (BITS - step)) & 1


# Plates

def plate_names() -> list[str]:
    return sar_schematic.plates()


def plate_levels(code: int, decisions: int) -> dict[str, int]:
    """Each bottom plate after the given number of decisions, 1 for VREF.

    While tracking the H halves sit at VREF and the L halves and single plates
    at VSS. A decision drops the higher side's H half and raises the lower
    side's L half, or only the lower side's single plate.
    """
    levels = {}
    for weight in UNITS:
        if weight in SPLIT:
            levels.update({f"B{weight}HP": 1, f"B{weight}LP": 0, f"B{weight}HN": 1, f"B{weight}LN": 0})
        else:
            levels.update({f"B{weight}P": 0, f"B{weight}N": 0})
    for step in range(1, min(decisions, BITS - 1) + 1):
        weight = WEIGHT_OF_DECISION[step]
        higher, lower = ("P", "N") if decision(code, step) else ("N", "P")
        if weight in SPLIT:
            levels[f"B{weight}H{higher}"] = 0
            levels[f"B{weight}L{lower}"] = 1
        else:
            levels[f"B{weight}{lower}"] = 1
    return levels


def read_code(levels: list[float], rail: float = VDD) -> int | None:
    """The code of D7 ... D0; None when a bit sits between its limits."""
    code = 0
    for value in levels:
        if not level_error(value, 1, rail):
            bit = 1
        elif not level_error(value, 0, rail):
            bit = 0
        else:
            return None
        code = 2 * code + bit
    return code


def worst(values: list[float]) -> float:
    if not values:
        raise ValueError("no value to judge")
    broken = [value for value in values if not (math.isfinite(value) and value > 0)]
    if broken:
        raise ValueError(f"{broken[0]:g} is not a positive time")
    return max(values)


# Netlist

def device_count(path: Path, cell: str = CELL) -> int:
    """Transistors of cell with every subcircuit expanded."""
    text = Path(path).read_text()
    bodies: dict[str, list[list[str]]] = {}
    current = None
    lines = spice.statements(text)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)

    def count(name: str, depth: int) -> int:
        if name not in bodies:
            raise ValueError(f"{path}: no subcircuit {name}")
        if depth > 20:
            raise ValueError(f"{path}: {name} nests too deep")
        total = 0
        for words in bodies[name]:
            if not words[0].lower().startswith("x"):
                continue
            model = next((word for word in reversed(words) if "=" not in word), "")
            if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", model):
                total += 1
            else:
                total += count(model, depth + 1)
        return total

    return count(cell, 0)


def check_netlist(path: Path) -> list[str]:
    """Ports of sar_logic; a netlist without every port or with no transistor is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    ports = subcircuit(path, CELL)
    missing = [port for port in sar_schematic.PORTS if port not in ports]
    if missing:
        raise ValueError(f"{path}: {CELL} lacks the ports {', '.join(missing[:6])}")
    if device_count(path) == 0:
        raise ValueError(f"{path}: {CELL} holds no nfet_01v8 or pfet_01v8")
    return ports


# Deck

@dataclass(frozen=True)
class Setup:
    codes: tuple[int, ...]
    decision_ns: float
    reset_ns: float = RESET_NS

    @property
    def stop_ns(self) -> float:
        return PERIOD_NS * len(self.codes)


def clock_source(count: int) -> str:
    """CLKS high from each period's start for the tracking time, low for the conversion."""
    edge = EDGE_PS / 1000
    points = [(0.0, VDD)]
    for period in range(count):
        start = period * PERIOD_NS
        if period:
            points += [(start - edge / 2, 0.0), (start + edge / 2, VDD)]
        points += [(start + TRACK_NS - edge / 2, VDD), (start + TRACK_NS + edge / 2, 0.0)]
    points.append((count * PERIOD_NS, 0.0))
    return "Vclks clks 0 pwl(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


def decision_sources(codes: tuple[int, ...]) -> list[str]:
    """One source a strobe step, at that step's decision in every period."""
    lines = []
    for step in range(1, BITS + 1):
        points = []
        for period, code in enumerate(codes):
            level = decision(code, step)
            start = period * PERIOD_NS
            points += [(start + 0.5, level), (start + PERIOD_NS - 0.5, level)]
        lines.append(f"Vstep{step} step{step} 0 pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")")
    return lines


def stand_in(setup: Setup) -> list[str]:
    """The comparator: VALID rises the decision time after CLKC rises and falls the reset time after it falls.

    Two lossless lines delay the sensed CLKC by each time. A digital shift
    register counts the strobes of a conversion, CLKS high clears it, and the
    count picks that step's decision.
    """
    late, early = ("dec", "rst") if setup.decision_ns >= setup.reset_ns else ("rst", "dec")
    both = f"v({late}_o)*v({early}_o)" if late == "dec" else "(v(dec_o)+v(rst_o)-v(dec_o)*v(rst_o))"
    lines = ["* comparator stand-in, not part of the design",
             f"Bsense sense 0 V=0.5+0.5*tanh((v(clkc)-{VDD / 2:g})/0.05)"]
    for tag, delay in (("dec", setup.decision_ns), ("rst", setup.reset_ns)):
        lines += [f"B{tag} {tag}_s 0 V=2*v(sense)", f"R{tag}s {tag}_s {tag}_i 50",
                  f"T{tag} {tag}_i 0 {tag}_o 0 Z0=50 TD={delay:g}n", f"R{tag}o {tag}_o 0 50"]

    # strobe counter
    lines += ["Asense [clkc clks] [strobe clear] sense_bridge",
              f".model sense_bridge adc_bridge(in_low={VDD / 2 - 0.1:g} in_high={VDD / 2 + 0.1:g} "
              "rise_delay=1e-12 fall_delay=1e-12)",
              "Aone one high", ".model high d_pullup"]
    for step in range(1, BITS + 1):
        data = "one" if step == 1 else f"token{step - 1}"
        lines.append(f"Atoken{step} {data} strobe null clear token{step} null counter")
    tokens = " ".join(f"token{step}" for step in range(1, BITS + 1))
    levels = " ".join(f"level{step}" for step in range(1, BITS + 1))
    lines += [".model counter d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
              "rise_delay=1e-12 fall_delay=1e-12)",
              f"Alevel [{tokens}] [{levels}] level_bridge",
              ".model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=1e-11 t_fall=1e-11)"]

    # the decision of the step that the count has reached
    window = " + ".join(f"v(step{step})*v(level{step})" + (f"*(1-v(level{step + 1}))" if step < BITS else "")
                        for step in range(1, BITS + 1))
    lines += [f"Bpick pick 0 V={window}",
              f"Bvalid valid 0 V={VDD:g}*{both}",
              f"Boutp outp 0 V={VDD:g}*{both}*v(pick)",
              f"Boutn outn 0 V={VDD:g}*{both}*(1-v(pick))"]
    return lines + decision_sources(setup.codes)


def deck(header: Path, netlist: Path, setup: Setup, raw: Path) -> str:
    nodes = {"CLKS": "clks", "VALID": "valid", "OUTP": "outp", "OUTN": "outn", "CLKC": "clkc",
             "RDY": "rdy", "VDD": "vdd", "VREF": "vref", "VSS": "0"}
    nodes.update({name: name.lower() for name in plate_names()})
    nodes.update({f"D{bit}": f"d{bit}" for bit in range(BITS)})
    lines = [f"* sar_logic bench: {len(setup.codes)} conversions", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {VDD:g}", f"Vref vref 0 {VREF:g}",
             clock_source(len(setup.codes)), instance(netlist, CELL, "Xlogic", nodes)]
    for weight, units in UNITS.items():
        for name in plate_names():
            if re.fullmatch(rf"B{weight}[HL]?[PN]", name):
                lines.append(f"C{name.lower()} {name.lower()} 0 {units * UNIT_F:g}")
    lines += [f"Cd{bit} d{bit} 0 {LOAD_F:g}" for bit in range(BITS)] + [f"Crdy rdy 0 {LOAD_F:g}"]
    lines += stand_in(setup)
    saved = ["clks", "clkc", "valid", "rdy", "pick"] + [f"d{bit}" for bit in range(BITS)]
    saved += [name.lower() for name in plate_names()]
    vectors = " ".join(f"v({node})" for node in saved) + " i(Vdd) i(Vref)"
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran 5p {setup.stop_ns:g}n 0 {MAX_STEP_PS}p",
              f"write {Path(raw).resolve()} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the run

def crossings(time: np.ndarray, values: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which values pass level in one direction, interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def at(waves: waveforms.Waves, node: str, when: float) -> float:
    return float(np.interp(when, waves.time, waves.voltage(node)))


@dataclass
class Conversion:
    code: int
    found: int | None
    conversion_ns: float
    first_strobe_ns: float
    strobe_delays_ns: list[float]
    strobes: int
    plate_errors: int
    energy_vdd_pj: float
    energy_vref_pj: float


def conversion(waves: waveforms.Waves, period: int, code: int) -> Conversion:
    start, end = period * PERIOD_NS * 1e-9, (period + 1) * PERIOD_NS * 1e-9
    inside = (waves.time >= start) & (waves.time <= end)
    time = waves.time[inside]
    if time.size < 10:
        raise ValueError(f"period {period} holds {time.size} points")

    def edges(node: str, rising: bool) -> np.ndarray:
        return crossings(time, waves.voltage(node)[inside], VDD / 2, rising)

    sample = edges("clks", False)
    if sample.size != 1:
        raise ValueError(f"period {period}: CLKS falls {sample.size} times")
    ready = edges("rdy", True)
    ready = ready[ready > sample[0]]
    strobes = edges("clkc", True)
    strobes = strobes[strobes > sample[0]]
    valid = edges("valid", True)
    valid = valid[valid > sample[0]]
    conversion_ns = (ready[0] - sample[0]) * 1e9 if ready.size else math.inf
    first_ns = (strobes[0] - sample[0]) * 1e9 if strobes.size else math.inf

    # VALID to the strobe that follows it
    delays = []
    for rise in valid:
        later = strobes[strobes > rise]
        if later.size:
            delays.append((later[0] - rise) * 1e9)

    # plates before each strobe and at the end of the period
    read_at = list(strobes[:BITS]) + [end - READ_BEFORE_NS * 1e-9]
    errors = 0 if strobes.size == BITS else BITS + 1
    for decisions, when in enumerate(read_at if strobes.size == BITS else []):
        for name, level in plate_levels(code, decisions).items():
            errors += level_error(at(waves, name, when - 20e-12), level, VREF)

    found = read_code([at(waves, f"d{bit}", end - READ_BEFORE_NS * 1e-9) for bit in range(BITS - 1, -1, -1)])
    current = {source: -waves.vectors[f"i({source})"][inside] for source in ("vdd", "vref")}
    energy = {source: np.trapezoid(values, time) * (VDD if source == "vdd" else VREF) * 1e12
              for source, values in current.items()}
    return Conversion(code, found, conversion_ns, first_ns, delays, int(strobes.size), errors,
                      energy["vdd"], energy["vref"])


def figures(conversions: list[Conversion]) -> dict[str, float]:
    if not conversions:
        raise ValueError("no conversion to judge")
    delays = [delay for item in conversions for delay in item.strobe_delays_ns]
    missing = [item.code for item in conversions if not math.isfinite(item.conversion_ns)]
    if missing:
        raise ValueError(f"RDY never rose for code {missing[0]}")
    if not delays:
        raise ValueError("no strobe followed a VALID")
    return {"conversion_ns": worst([item.conversion_ns for item in conversions]),
            "first_strobe_ns": worst([item.first_strobe_ns for item in conversions]),
            "strobe_delay_ns": min(delays),
            "energy_vdd_pj": float(np.mean([item.energy_vdd_pj for item in conversions])),
            "energy_vref_pj": float(np.mean([item.energy_vref_pj for item in conversions])),
            "code_errors": float(sum(item.found != item.code for item in conversions)),
            "plate_errors": float(sum(item.plate_errors for item in conversions))}


def measure(header: Path, netlist: Path, folder: Path, corner: str, codes_path: Path = CODES_FILE) -> \
        tuple[dict[str, float], list[Conversion]]:
    if corner not in DECISION_NS:
        raise ValueError(f"no decision time for corner {corner!r}; the bench knows {', '.join(DECISION_NS)}")
    check_netlist(netlist)
    codes = tuple(read_codes(codes_path))
    setup = Setup(codes, DECISION_NS[corner])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "sar_logic.raw"
    raw.unlink(missing_ok=True)
    command.ngspice(deck(header, netlist, setup, raw), folder, "sar_logic")
    waves = waveforms.read(raw)
    if waves.time[-1] < setup.stop_ns * 1e-9 * 0.999:
        raise ValueError(f"the run stopped at {waves.time[-1] * 1e9:.3f} ns of {setup.stop_ns:g} ns")
    conversions = [conversion(waves, period, code) for period, code in enumerate(codes)]
    return figures(conversions), conversions


# Schematic runs

def schematic_corner(corner: spice.Corner, netlist: Path) -> dict[str, float]:
    folder = RUNS / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(spice.header_lines(corner)) + "\n")
    print(f"sar_logic: {corner.name} on {netlist}", flush=True)
    result, conversions = measure(header, netlist, folder, corner.name)
    for item in conversions:
        if item.found != item.code or item.plate_errors:
            print(f"sar_logic: {corner.name} code {item.code} read {item.found}, "
                  f"{item.plate_errors} plate errors, {item.strobes} strobes", flush=True)
    return result


def schematic(netlist: Path = SCHEMATIC_NETLIST) -> int:
    if not Path(netlist).is_file():
        print(f"sar_logic: no netlist {netlist}; run make schematics", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=len(spice.CORNERS)) as pool:
        runs = {corner.name: pool.submit(schematic_corner, corner, Path(netlist)) for corner in spice.CORNERS}
    failed = 0
    for name, run in runs.items():
        try:
            result = run.result()
        except (ValueError, RuntimeError, OSError) as error:
            print(f"sar_logic: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in result.items()), flush=True)
        failed += result["code_errors"] > 0 or result["plate_errors"] > 0
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    words = list(sys.argv[1:] if argv is None else argv)
    if "--schematic" in words:
        return schematic()
    arguments = command.arguments("sar_logic", words, corner={
        "default": os.environ.get("SIGNOFF_CORNER"), "help": "corner, for the stand-in's decision time"})
    if arguments is None:
        return 1
    print(f"sar_logic: {arguments.corner} on {arguments.netlist}", file=sys.stderr, flush=True)
    try:
        result, _ = measure(Path(arguments.header), Path(arguments.netlist), Path(arguments.folder),
                            arguments.corner or "")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"sar_logic: {error}", file=sys.stderr)
        return 1
    command.report(result)
    if result["code_errors"] or result["plate_errors"]:
        print(f"sar_logic: {result['code_errors']:g} wrong codes and {result['plate_errors']:g} plate errors",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
