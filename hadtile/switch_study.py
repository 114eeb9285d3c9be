"""Sampling switch study"""

from __future__ import annotations

import argparse
import hashlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtile import benches, comparator_bench, extraction, sizing, voltage_check, waveforms
from hadtile.bench_header import CLOCK, transient
from hadtile.sizing import Corner, LSB_V, VCM, VDD

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "doc" / "switches.md"
BUILD = Path("build") / "switch_study"

SWITCHES = ("cmos_switch", "bootstrap_switch")
CORNERS = (Corner("tt", "tt", "nom", 27.0), Corner("ss_cold", "ss", "high", -20.0),
           Corner("ss_hot", "ss", "high", 85.0), Corner("ff_cold", "ff", "low", -20.0),
           Corner("ff_hot", "ff", "low", 85.0))
NFET = "sky130_fd_pr__nfet_01v8"
LOAD_F = 176.9e-15
FULL_SCALE_V = 0.81
BUDGET_DBC = -55.0
SETTLE_LSB = 0.25

# On-resistance: a test current drawn from OUT while CLKS is high, the drop
# read 0.2 ns before CLKS falls
LEVELS_V = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7)
TEST_A = 10e-6
READ_BEFORE_NS = 0.2

# Coherent sine: 19 cycles in 64 samples at 20 MS/s is 5.94 MHz. Each held
# sample is read 1 ns after the sampling instant, before the first decision.
SAMPLES = 64
CYCLES = 19
AMPLITUDES = (0.3, 0.6, 0.9)
HOLD_READ_NS = 1.0
HARMONICS = range(2, 10)

# reltol 1e-3 left a THD floor of -80 dBc with an ideal sampler, 1e-5 one of -133 dBc
OPTIONS = "reltol=1e-5 vntol=1e-8 abstol=1e-14"


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    view: str
    source: str

    @property
    def digest(self) -> str:
        return hashlib.sha256(self.path.read_bytes()).hexdigest()[:12]


@dataclass
class Result:
    """Figures of one switch at one corner."""

    resistance_ohm: dict[float, float]
    thd_dbc: dict[float, float]
    settle_ns: float
    error_lsb: float


# Netlists

def netlist(cell: str, folder: Path = CASES) -> Netlist:
    """The committed extraction of a switch if there is one, else its xschem netlist."""
    for view in ("extracted", "xschem"):
        path = Path(folder) / f"{cell}.{view}.spice"
        if path.is_file():
            first = path.read_text().splitlines()[0]
            if not first.startswith("* "):
                raise ValueError(f"{path}: the first line must say where the netlist came from")
            return Netlist(cell, path, view, first[2:].strip())
    raise FileNotFoundError(f"no netlist of {cell} in {folder}")


def input_nfet(path: Path, cell: str) -> tuple[float, float, int]:
    """Finger width, length and finger count of the nfet that CLKS switches between IN and OUT."""
    fingers = []
    for words in voltage_check.subcircuits(path)[cell].lines:
        positional = [word for word in words if "=" not in word]
        if positional[-1] != NFET or len(positional) != 6:
            continue
        drain, gate, source = positional[1:4]
        if gate == "CLKS" and {drain, source} == {"IN", "OUT"}:
            values = {key.lower(): extraction.number(value)
                      for key, value in (word.split("=", 1) for word in words if "=" in word)}
            fingers.append((values["w"], values["l"], int(values.get("m", 1) * values.get("nf", 1))))
    if not fingers:
        raise ValueError(f"{path}: no {NFET} from IN to OUT with its gate on CLKS")
    if len({(width, length) for width, length, _ in fingers}) > 1:
        raise ValueError(f"{path}: the input nfet's fingers differ in size")
    return fingers[0][0], fingers[0][1], sum(count for _, _, count in fingers)


def frequency_hz() -> float:
    return CYCLES / SAMPLES / (CLOCK.period_ns * 1e-9)


# Deck

def switch_lines(path: Path, cell: str, name: str, source: str, output: str) -> list[str]:
    nodes = {"CLKS": "clks", "CLKSB": "clksb", "IN": source, "OUT": output, "VDD": "vdd", "VSS": "0"}
    return [comparator_bench.instance(path, cell, name, nodes), f"C{name[1:]} {output} 0 {LOAD_F:g}"]


def resistance_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for index, level in enumerate(LEVELS_V):
        lines.append(f"Vr{index} r{index}_in 0 {level:g}")
        lines += switch_lines(path, cell, f"Xr{index}", f"r{index}_in", f"r{index}_out")
        # draws TEST_A out of OUT while CLKS is high and nothing while it is low
        lines.append(f"Gr{index} r{index}_out 0 clks 0 {TEST_A / VDD:.6g}")
        nodes += [f"r{index}_in", f"r{index}_out"]
    return lines, nodes


def sine_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        peak = amplitude * FULL_SCALE_V
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"Vs{index}{side} s{index}_in{side} 0 sin({VCM:g} {sign * peak:.6g} {frequency_hz():.9g})")
            lines += switch_lines(path, cell, f"Xs{index}{side}", f"s{index}_in{side}", f"s{index}_out{side}")
            nodes.append(f"s{index}_out{side}")
    return lines, nodes


def step_points(start: float, end: float) -> list[tuple[float, float]]:
    """A full-scale step in the hold phase before the first and the second measured tracking phase."""
    points = [(0.0, start)]
    for period in range(2):
        at = CLOCK.sample_ns(period) + CLOCK.hold_ns / 2
        points += [(at, points[-1][1]), (at + CLOCK.edge_ns, end if points[-1][1] == start else start)]
    return points


def step_case(path: Path, cell: str) -> tuple[list[str], list[str]]:
    lines, nodes = [], []
    for side, start, end in (("p", VCM - FULL_SCALE_V, VCM + FULL_SCALE_V),
                             ("n", VCM + FULL_SCALE_V, VCM - FULL_SCALE_V)):
        points = " ".join(f"{time:.4f}n {value:g}" for time, value in step_points(start, end))
        lines.append(f"Vt{side} t_in{side} 0 pwl({points})")
        lines += switch_lines(path, cell, f"Xt{side}", f"t_in{side}", f"t_out{side}")
        nodes += [f"t_in{side}", f"t_out{side}"]
    return lines, nodes


def deck(header: Path, switch: Netlist, full: bool = True) -> str:
    """Every case of one switch in one run; without full, the on-resistance alone over one period."""
    lines = [f"* switch study: {switch.cell} ({switch.view})", f".include {Path(header).resolve()}",
             f".include {switch.path.resolve()}", f".options {OPTIONS}", f"Vdd vdd 0 {VDD:g}"]
    lines += CLOCK.sources()
    saved = []
    for case in [resistance_case] + ([sine_case, step_case] if full else []):
        more, nodes = case(switch.path, switch.cell)
        lines += more
        saved += nodes
    lines += [".control", "set num_threads=1", f"save {' '.join(f'v({node})' for node in saved)}",
              transient(CLOCK.stop_ns(SAMPLES if full else 1)), "write switch_study.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def resistances(waves: waveforms.Waves) -> dict[float, float]:
    """On-resistance at each input level, in ohms."""
    at = (CLOCK.fall_ns(1) - READ_BEFORE_NS) * 1e-9
    found = {}
    for index, level in enumerate(LEVELS_V):
        drop = float(np.interp(at, waves.time, waves.voltage(f"r{index}_in") - waves.voltage(f"r{index}_out")))
        if not drop > 0:
            raise ValueError(f"no drop across the switch at {level:g} V: {drop:g} V")
        found[level] = drop / TEST_A
    return found


def held(waves: waveforms.Waves, positive: str, negative: str, count: int = SAMPLES) -> np.ndarray:
    """Differential held value of the first count measured samples."""
    times = np.array([CLOCK.sample_ns(period) + HOLD_READ_NS for period in range(1, count + 1)]) * 1e-9
    if times[-1] > waves.time[-1]:
        raise ValueError(f"the run ends at {waves.time[-1] * 1e9:.1f} ns, before sample {count}")
    return np.interp(times, waves.time, waves.voltage(positive) - waves.voltage(negative))


def harmonic_bin(order: int, cycles: int = CYCLES, samples: int = SAMPLES) -> int:
    """FFT bin of a harmonic after folding."""
    place = order * cycles % samples
    return min(place, samples - place)


def thd(values: np.ndarray, cycles: int = CYCLES) -> float:
    """THD of a coherently sampled sine in dBc, from harmonics 2 to 9."""
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if samples < 16 or samples % 2 or math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples that are not finite")
    bins = {harmonic_bin(order, cycles, samples) for order in HARMONICS}
    if len(bins) < len(HARMONICS):
        raise ValueError(f"two harmonics of {cycles} cycles in {samples} samples fold into one bin")
    power = np.abs(np.fft.rfft(values)) ** 2
    if not power[cycles] > 0:
        raise ValueError("no fundamental")
    return float(10 * math.log10(sum(power[index] for index in bins) / power[cycles]))


def settled(time: np.ndarray, error: np.ndarray, start: float) -> float:
    """Time from start after which |error| stays within SETTLE_LSB; infinite if it never does."""
    outside = np.nonzero(np.abs(error) > SETTLE_LSB)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return math.inf
    # the crossing between the last point outside and the first inside
    before, after = abs(error[last]), abs(error[last + 1])
    crossing = time[last] + (time[last + 1] - time[last]) * (before - SETTLE_LSB) / (before - after)
    return float(crossing - start)


def settling(waves: waveforms.Waves) -> tuple[float, float]:
    """Settling time after the CLKS rise and error at the CLKS fall, the worse of the two step directions."""
    times, errors = [], []
    for period in (1, 2):
        start = (CLOCK.rise_ns(period) + CLOCK.edge_ns / 2) * 1e-9
        end = CLOCK.fall_ns(period) * 1e-9
        inside = (waves.time >= start) & (waves.time <= end)
        if inside.sum() < 2:
            raise ValueError(f"no points in tracking phase {period}")
        error = ((waves.voltage("t_outp") - waves.voltage("t_outn"))
                 - (waves.voltage("t_inp") - waves.voltage("t_inn"))) / LSB_V
        times.append(settled(waves.time[inside], error[inside], start) * 1e9)
        errors.append(float(np.interp(end, waves.time, error)))
    return max(times), max(errors, key=abs)


def figures(waves: waveforms.Waves, full: bool = True) -> Result:
    if not full:
        return Result(resistances(waves), {}, math.nan, math.nan)
    distortion = {amplitude: thd(held(waves, f"s{index}_outp", f"s{index}_outn"))
                  for index, amplitude in enumerate(AMPLITUDES)}
    return Result(resistances(waves), distortion, *settling(waves))


def run(switch: Netlist, corner: Corner, folder: Path = BUILD, full: bool = True) -> Result:
    place = Path(folder) / f"{switch.cell}_{corner.name}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text("\n".join(comparator_bench.header_lines(corner)) + "\n")
    print(f"ngspice {switch.cell}_{corner.name} on the {switch.view} netlist"
          f"{'' if full else ', on-resistance only'}", flush=True)
    benches.ngspice(deck(header, switch, full), place, "switch_study")
    return figures(waveforms.read(place / "switch_study.raw"), full)


# Hand figure

def hand_resistance(width_um: float, length_um: float, gate_v: float, level_v: float,
                    process: str = "tt") -> float:
    """Triode resistance of one nfet finger at a small drain-source voltage, from its BSIM4 bin.

    The threshold is vth0 with the body effect of k1 (scaled by lpeb) and k2,
    the mobility u0 with the vertical-field terms of mobmod 0, and rdsw is in
    series. Temperature terms are left out, so the figure holds near tnom.
    """
    card = sizing.model_card(NFET, width_um, length_um, process)
    if card.get("mobmod", 0) != 0:
        raise ValueError(f"the {NFET} bin has mobmod {card['mobmod']:g}; the hand figure needs mobmod 0")
    thermal = 1.380649e-23 * (card["tnom"] + 273.15) / 1.602176634e-19
    surface = 0.4 + thermal * math.log(card["ndep"] / 1.45e10) + card.get("phin", 0.0)
    width = width_um * 1e-6 - 2 * card["wint"]
    length = length_um * 1e-6 - 2 * card["lint"]
    body = card["k1"] * (math.sqrt(surface + level_v) - math.sqrt(surface)) * math.sqrt(1 + card["lpeb"] / length)
    threshold = card["vth0"] + body - card["k2"] * level_v
    drive = gate_v - level_v - threshold
    if not drive > 0:
        raise ValueError(f"the nfet is off: gate {gate_v:g} V, source {level_v:g} V, threshold {threshold:.3f} V")
    oxide = card.get("epsrox", 3.9) * 8.854e-12 / card["toxe"]
    field = (gate_v - level_v + threshold) / card["toxe"]
    mobility = card["u0"] / (1 + (card["ua"] - card["uc"] * level_v) * field + card["ub"] * field ** 2)
    return length / (mobility * oxide * width * drive) + card.get("rdsw", 0.0) / (width * 1e6)


def hand_switch(switch: Netlist, level_v: float = LEVELS_V[0]) -> float:
    """The input nfet's fingers in parallel at a level where a transmission gate's pfet is off."""
    width, length, count = input_nfet(switch.path, switch.cell)
    return hand_resistance(width, length, VDD, level_v) / count


# Report

def collect(folder: Path = BUILD) -> dict[str, tuple[Netlist, dict[str, Result]]]:
    record = {}
    for cell in SWITCHES:
        switch = netlist(cell)
        record[cell] = (switch, {corner.name: run(switch, corner, folder) for corner in CORNERS})
    return record


def worst(values: dict[str, float], order: list[str]) -> tuple[str, float]:
    """Key and value of the largest; ties go to the key that comes first in order."""
    if not values:
        raise ValueError("nothing to compare")
    return max(sorted(values.items(), key=lambda item: order.index(item[0])), key=lambda item: item[1])


def worst_thd(results: dict[str, Result]) -> tuple[str, float]:
    """Corner and THD of the worst corner at the largest amplitude."""
    return worst({corner: result.thd_dbc[AMPLITUDES[-1]] for corner, result in results.items()},
                 [corner.name for corner in CORNERS])


def chosen(worsts: dict[str, tuple[str, float]]) -> tuple[str | None, str]:
    """The switch for the converter from each switch's worst THD, and the reason."""
    meeting = sorted((cell for cell, (_, value) in worsts.items() if value <= BUDGET_DBC),
                     key=lambda cell: (worsts[cell][1], cell))
    if not meeting:
        best = min(worsts, key=lambda cell: (worsts[cell][1], cell))
        return None, (f"Neither switch meets the budget. The better one, {best}, reaches "
                      f"{worsts[best][1]:.1f} dBc at {worsts[best][0]}.")
    pick = meeting[0]
    reason = (f"{pick} is chosen for the converter, because it meets the budget at every corner with "
              f"{worsts[pick][1]:.1f} dBc at worst ({pick}_{worsts[pick][0]})")
    others = [cell for cell in worsts if cell != pick]
    for cell in others:
        value = worsts[cell][1]
        verdict = "also meets it" if value <= BUDGET_DBC else "misses it"
        reason += f", while {cell} {verdict} with {value:.1f} dBc ({cell}_{worsts[cell][0]})"
    return pick, reason + "."


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in rows])


def shown(value: float, digits: int) -> str:
    return "not settled" if math.isinf(value) else f"{value:.{digits}f}"


def design_text(record: dict) -> list[str]:
    return [
        "# Sampling switches (generated by `python3 -m hadtile.switch_study`)", "",
        "This report is written by `make switch-study` from the switch netlists in tests/cases/ and the sky130A "
        "models under $PDK_ROOT. Do not edit it by hand. Rerun it after every change to either switch, and "
        "commit the result with the change.", "",
        f"Each switch connects one input to the MSB node of one DAC side, {LOAD_F * 1e15:.1f} fF, while CLKS is "
        f"high, {CLOCK.track_ns:g} ns in every {CLOCK.period_ns:g} ns period (20 MS/s). The bench drives one switch "
        f"a side and the differential held value is what the converter sees. Every run starts with CLKS low for "
        f"{CLOCK.hold_ns:g} ns and one dummy conversion, so that a bootstrap capacitor is charged, and is measured "
        f"from the next tracking phase at {CLOCK.measure_ns:g} ns. A run is named SWITCH_CORNER, and its deck, log "
        f"and waveforms are left in build/switch_study/SWITCH_CORNER/. The corners are those of signoff: tt at "
        f"27 C, ss with cap high and ff with cap low, each at -20 and 85 C.", "",
        "| Switch | Netlist | View | From | SHA-256 (first 12) |", "|---|---|---|---|---|"] + [
        f"| {cell} | {switch.path.relative_to(ROOT)} | {switch.view} | {switch.source} | {switch.digest} |"
        for cell, (switch, _) in record.items()] + [""]


def choice_text(record: dict) -> list[str]:
    worsts = {cell: worst_thd(results) for cell, (_, results) in record.items()}
    _, reason = chosen(worsts)
    rows = []
    for cell, (_, results) in record.items():
        corner, value = worsts[cell]
        slowest = worst({name: result.settle_ns for name, result in results.items()}, list(results))
        rows.append([cell, f"{value:.1f} ({cell}_{corner})", f"{shown(slowest[1], 2)} ({cell}_{slowest[0]})",
                     "yes" if value <= BUDGET_DBC else "no"])
    return (["## Choice", "",
             f"The budget is a THD of {BUDGET_DBC:g} dBc or less at {frequency_hz() / 1e6:.2f} MHz and 0.9 of full "
             f"scale at every corner. {reason}", ""]
            + table(["Switch", "Worst THD at 0.9 FS (dBc)", f"Slowest settling to {SETTLE_LSB:g} LSB (ns)",
                     "Meets the budget"], rows) + [""])


def switch_text(cell: str, switch: Netlist, results: dict[str, Result]) -> list[str]:
    runs = [f"{cell}_{name}" for name in results]
    rows = [[f"On-resistance at {level:g} V (ohm)"] + [f"{result.resistance_ohm[level]:.0f}"
                                                       for result in results.values()] for level in LEVELS_V]
    rows += [[f"THD at {amplitude:g} FS (dBc)"] + [f"{result.thd_dbc[amplitude]:.1f}" for result in results.values()]
             for amplitude in AMPLITUDES]
    rows.append([f"Full-scale step, settled to {SETTLE_LSB:g} LSB (ns)"]
                + [shown(result.settle_ns, 2) for result in results.values()])
    rows.append(["Error at the end of tracking (LSB)"] + [f"{result.error_lsb:+.4f}" for result in results.values()])
    return [f"## {cell}", "", f"Run on {switch.path.relative_to(ROOT)} ({switch.view}).", ""] + \
        table(["Figure"] + runs, rows) + [""]


def method_text(record: dict) -> list[str]:
    switch, results = record[SWITCHES[0]]
    width, length, count = input_nfet(switch.path, switch.cell)
    simulated = results[CORNERS[0].name].resistance_ohm[LEVELS_V[0]]
    hand = hand_switch(switch)
    return [
        "## Method", "",
        f"The on-resistance is the drop across the switch while a {TEST_A * 1e6:g} uA test current is drawn from "
        f"OUT, read {READ_BEFORE_NS:g} ns before CLKS falls, with the input held at each level. The THD comes from "
        f"a coherent FFT (numpy) of {SAMPLES} held samples of a {CYCLES}-cycle sine, each read "
        f"{HOLD_READ_NS:g} ns after the sampling instant, with harmonics 2 to 9 folded into their bins. The step "
        f"goes from {-2 * FULL_SCALE_V:.2f} V to {2 * FULL_SCALE_V:+.2f} V differential in the hold phase, and "
        f"back in the next one. Its settling time runs from the 50 % point of the CLKS rise to the last time the "
        f"differential output is more than {SETTLE_LSB:g} LSB ({SETTLE_LSB * LSB_V * 1e3:.2f} mV) from the input, "
        f"and its error is read as CLKS starts to fall. The worse direction is given. ngspice runs with "
        f"{OPTIONS}, which leaves a THD floor of -133 dBc with an ideal sampler.", "",
        f"At {LEVELS_V[0]:g} V the pfet of {switch.cell} is off, so its {count} nfet fingers of "
        f"{width:g}/{length:g} um carry the current alone. The hand figure from the BSIM4 bin of {NFET} at tt "
        f"(vth0 with the body effect, u0 with its vertical-field terms, and rdsw) is "
        f"{hand:.1f} ohm, against {simulated:.1f} ohm in run {switch.cell}_tt.", ""]


def render(record: dict) -> str:
    lines = design_text(record) + choice_text(record)
    for cell, (switch, results) in record.items():
        lines += switch_text(cell, switch, results)
    lines += method_text(record)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="On-resistance, THD and settling of the sampling switches")
    parser.parse_args(argv)
    try:
        record = collect()
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"switch_study: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(render(record))
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
