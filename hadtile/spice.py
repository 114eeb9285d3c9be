"""ngspice decks and corner headers"""

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from hadtile.kit import kit_file

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path("build") / "sizing"
DAC_NETLIST = ROOT / "tests" / "cases" / "dac.extracted.spice"

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 300.0
VDD = 1.8
VCM = 0.9
LSB_V = 12.7e-3
SEED = 1


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    celsius: float


TT = Corner("tt", "tt", "nom", NOISE_KELVIN - 273.15)
TT_MM = Corner("tt_mm", "tt_mm", "nom", NOISE_KELVIN - 273.15)
SS_COLD = Corner("ss_cold", "ss", "high", -20.0)
SS_HOT = Corner("ss_hot", "ss", "high", 85.0)
FF_COLD = Corner("ff_cold", "ff", "low", -20.0)
FF_HOT = Corner("ff_hot", "ff", "low", 85.0)
CORNERS = (TT, SS_COLD, SS_HOT, FF_COLD, FF_HOT)


# Decks

RESULT = re.compile(r"^RESULT (\S+) (\S*)\s*$", re.M)


@dataclass
class Bench:
    name: str
    netlist: list[str]
    control: list[str]
    keys: list[str]


def corner_header(corner: Corner) -> list[str]:
    lines = [f".lib {kit_file('combined', 'sky130.lib.spice')} {corner.process}"]
    if corner.cap != "nom":
        # The kit's ss and ff sections load the nominal MiM; its cap file,
        # included after the section, overrides the MiM parameters.
        lines.append(f".include {kit_file('combined', 'continuous', f'parameters_cap_{corner.cap}.spice')}")
    lines.append(f".option temp={corner.celsius:g} seed=1")
    return lines


def deck_text(title: str, header: list[str], benches: list[Bench]) -> str:
    """One deck of several benches, their netlists first and their control lines in order."""
    lines = [f"* {title}"] + header
    for bench in benches:
        lines += [f"* {bench.name}"] + bench.netlist
    lines += [".control", "set num_threads=1"]
    for bench in benches:
        lines += bench.control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text: str, wanted: list[str]) -> dict[str, float]:
    """The RESULT lines of the wanted keys; a missing, unreadable or non-finite one is an error."""
    values = {}
    for key, value in RESULT.findall(text):
        try:
            values[key] = float(value)
        except ValueError:
            raise ValueError(f"ngspice printed {key} as {value!r}, which is unreadable") from None
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing[:4])}")
    broken = [key for key in wanted if not math.isfinite(values[key])]
    if broken:
        raise ValueError(f"ngspice printed {', '.join(broken[:4])} as not finite")
    return {key: values[key] for key in wanted}


def run_ngspice(name: str, corner: Corner, benches: list[Bench],
                header: Callable[[Corner], list[str]] = corner_header) -> dict[str, float]:
    """One ngspice run of several benches; each prints RESULT lines that are read back."""
    BUILD.mkdir(parents=True, exist_ok=True)
    deck = BUILD / f"{name}.cir"
    title = f"{name}: {', '.join(bench.name for bench in benches)} at {corner.name}"
    deck.write_text(deck_text(title, header(corner), benches))

    print(f"ngspice {name} at {corner.name}: {', '.join(bench.name for bench in benches)}", flush=True)
    # ngspice leaves model-check files in its working folder
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=BUILD)
    log = BUILD / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    try:
        return read_results(result.stdout, [key for bench in benches for key in bench.keys])
    except ValueError as error:
        raise RuntimeError(f"{error}; see {log}") from None


def result_line(key: str, vector: str) -> str:
    return f'echo "RESULT {key} $&{vector}"'


# Netlist text

def statements(text: str) -> list[str]:
    """SPICE lines with their continuations joined, comments dropped."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


# Kit sections as plain includes

FET_FILES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice")


def fet_header(corner: Corner) -> list[str]:
    """The kit's library section of a corner with its parameter files and FET models only.

    The whole section also reads the legacy discrete models, which take ngspice
    about 10 s, against 0.2 s for what nfet_01v8 and pfet_01v8 need.
    """
    library = kit_file("combined", "sky130.lib.spice")
    text = library.read_text()
    section = re.search(rf"^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl\s+{re.escape(corner.process)}\s*$",
                        text, re.M | re.S)
    if not section:
        raise ValueError(f"{library}: no section {corner.process}")
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            lines.append(line.strip())
        elif words[0].lower() == ".include" and FET_FILES.fullmatch(words[1]):
            path = library.parent / words[1]
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing from the process kit")
            lines.append(f".include {path}")
    for wanted in ("models_fet.spice", "models_global.spice", f"parameters_fet_{corner.process.split('_')[0]}"):
        if not any(wanted in line for line in lines):
            raise ValueError(f"{library}: section {corner.process} includes no {wanted}")
    if corner.cap != "nom":
        lines.append(f".include {kit_file('combined', 'continuous', f'parameters_cap_{corner.cap}.spice')}")
    lines.append(f".option temp={corner.celsius:g} seed={SEED}")
    return lines


def header_lines(corner: Corner, seed: int | None = None) -> list[str]:
    """The kit's library section as plain includes, with mismatch when a seed is given.

    ngspice reads every section of sky130.lib.spice on a .lib line, which costs
    about 10 s a run, while the section's own includes load in under a second.
    """
    path = kit_file("combined", "sky130.lib.spice")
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
        lines.append(f".include {kit_file('combined', 'continuous', f'parameters_cap_{corner.cap}.spice')}")
    lines.append(f".option temp={corner.celsius:g} seed={1 if seed is None else seed}")
    return lines
