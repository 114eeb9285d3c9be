"""Comparator hand sizing"""

from __future__ import annotations

import argparse
import functools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from hadtile import spice
from hadtile.sizing.comparator_decks import (Search, balanced_bench, kickback_bench, latch_threshold_bench,
                                             noise_bench, scurve_bench, static_bench, threshold_bench, thresholds,
                                             timing_bench)
from hadtile.sizing.comparator_hand import (conversion_time, drain_node, integration_noise, integration_time,
                                            latch_sensitivity, meets_conversion_limit, offset_sigma, pair_sigma,
                                            scurve_sigma, switching_energy, threshold_sigma, worst_sample)
from hadtile.sizing.comparator_netlist import (NETLIST, PAIRS, ROOT, check_netlist, device, finger_width, half_tail,
                                               probed, subcircuit_text, without_nand)
from hadtile.sizing.comparator_plan import (CONVERSION_LIMIT_NS, DECISIONS, FIRST_STROBE_NS, LOOP_DELAY_NS, LSB_V,
                                            NARROW_LATCH_UM, OUTPUT_LOAD_F, PROBE_V, SAMPLE_RATE, SAMPLES, SS_HOT,
                                            VALID_LOAD_F, VCM_HIGH, VCM_LOW, VDD)
from hadtile.sizing.comparator_report import render
from hadtile.spice import BOLTZMANN, NOISE_KELVIN, TT, TT_MM, SS_COLD, Bench, Corner, fet_header

REPORT = ROOT / "doc" / "comparator_sizing.md"
SCURVE_STROBES = 120
# CLK is low for 1.55 ns of each period, because after 0.55 ns the latch nodes,
# which carry the buffers' gates, still hold a trace of the last decision
SCURVE_PERIOD_NS = 2.0


def run(name: str, corner: Corner, benches: list[Bench]) -> dict[str, float]:
    return spice.run_ngspice(name, corner, benches, header=fet_header)


# Simulation runs

def by_path(function):
    """Cache a run by the resolved netlist path, however it is passed."""
    cached = functools.cache(function)

    @functools.wraps(function)
    def wrapper(*args, path: Path = NETLIST):
        return cached(*args, path=Path(path).resolve())

    wrapper.cache_clear = cached.cache_clear
    return wrapper


@functools.cache
def schematic_text(path: Path = NETLIST) -> str:
    return Path(check_netlist(path)).read_text()


def schematic(*extra: str, path: Path = NETLIST) -> Bench:
    """The comparator subcircuit from the schematic, and variants of it."""
    return Bench("schematic", [subcircuit_text(schematic_text(path))] + list(extra), [], [])


@by_path
def typical_run(*, path: Path = NETLIST) -> dict[str, float]:
    """Latch threshold, decision, integration time, energy and kickback at tt, in one ngspice run."""
    benches = [schematic(path=path), latch_threshold_bench("vt"),
               timing_bench("tt", LSB_V / 2, integration=True), kickback_bench("kb", LSB_V / 2)]
    return run("comparator_tt", TT, benches)


@by_path
def static_run(*, path: Path = NETLIST) -> dict[str, float]:
    """The static case at both decision common modes, with .noise over the band from typical_run.

    It is a run of its own, because the inductors of the static case stop a
    transient at its first time point.
    """
    band = typical_run(path=path)["tt_band"]
    benches = [schematic(path=path), static_bench("slo", VCM_LOW), static_bench("shi", VCM_HIGH),
               Bench("noise band", [], [f"set noise_band = {band:.6e}"], []),
               noise_bench("slo", VCM_LOW), noise_bench("shi", VCM_HIGH), balanced_bench("sba", VCM_LOW)]
    return run("comparator_static", TT, benches)


@by_path
def slow_run(corner: Corner, *, path: Path = NETLIST) -> dict[str, float]:
    """Decision at 0.5 LSB with the tail at full and at half width."""
    variant = half_tail(schematic_text(path))
    benches = [schematic(variant, path=path), timing_bench("full", LSB_V / 2),
               timing_bench("half", LSB_V / 2, "comparator_half_tail")]
    return run(f"comparator_{corner.name}", corner, benches)


PROBED = ("M1", "M3", "M5", "M7", "M9", "M11", "M12", "M13", "M14")
SENSITIVITY_SEARCH = Search(half_low=30e-3, steps_low=14, half_high=2.5e-3, steps_high=10)
MISMATCH_SEARCH = Search()


@by_path
def sensitivity_run(*, path: Path = NETLIST) -> dict[str, float]:
    """Thresholds at tt, without mismatch, of the comparator and some variants of it.

    The instances are: the comparator with PROBE_V on no gate, then on the gate
    of each device in PROBED; the same without the NAND; and the NMOS latch
    with narrow fingers, with PROBE_V on no gate and then on M3.
    """
    text = schematic_text(path)
    narrow = finger_width(text, ("M3", "M4"), NARROW_LATCH_UM, "comparator_narrow")
    variants = [probed(text, PROBED), without_nand(text), probed(narrow, ("M3",), "comparator_narrow_probe")]
    return run("comparator_probe", TT, [schematic(*variants, path=path),
                                        threshold_bench("pr", probe_instances(), SENSITIVITY_SEARCH)])


def probe_instances() -> list[tuple[str, str]]:
    return ([("comparator_probe", "")] + [("comparator_probe", f"d{name}={PROBE_V:g}") for name in PROBED]
            + [("comparator_no_nand", ""), ("comparator_narrow_probe", ""),
               ("comparator_narrow_probe", f"dM3={PROBE_V:g}")])


@by_path
def mismatch_run(samples: int = SAMPLES, *, path: Path = NETLIST) -> dict[str, float]:
    """Thresholds of samples comparators at tt_mm, each instance its own mismatch draw of seed 1."""
    instances = [("comparator", "")] * samples
    return run("comparator_mm", TT_MM, [schematic(path=path),
                                        threshold_bench("mc", instances, MISMATCH_SEARCH, read_pairs=True)])


@by_path
def scurve_run(cycles: int = SCURVE_STROBES, *, path: Path = NETLIST) -> dict[str, float]:
    """S-curve at plus and minus the .noise figure, with trnoise of that amplitude."""
    amplitude = static_run(path=path)["slo_noise"]
    return run("comparator_scurve", TT, [schematic(path=path),
                                         scurve_bench("sc", amplitude, (amplitude, -amplitude), cycles,
                                                      period_ns=SCURVE_PERIOD_NS)])


def typical_chain(path: Path) -> None:
    """Every tt and ss run, one after another."""
    scurve_run(path=path)
    sensitivity_run(path=path)
    for corner in (SS_COLD, SS_HOT):
        slow_run(corner, path=path)


# Figures

def noise_figures(path: Path) -> dict:
    typical, static = typical_run(path=path), static_run(path=path)
    drop = typical["vt_vth"]
    capacitance = drain_node(drop)
    cp = sum(capacitance.values())
    rows = {}
    for tag, vcm in (("slo", VCM_LOW), ("shi", VCM_HIGH)):
        ratio = static[f"{tag}_gm"] / static[f"{tag}_id"]
        white = static[f"{tag}_white"] ** 2
        rows[vcm] = {"id": static[f"{tag}_id"], "gm": static[f"{tag}_gm"], "gm_over_id": ratio,
                     "tail": static[f"{tag}_tail"], "hand": integration_noise(ratio, cp, drop),
                     "noise": static[f"{tag}_noise"],
                     "gamma": white * static[f"{tag}_gm"] / (8 * BOLTZMANN * NOISE_KELVIN),
                     "flicker": math.sqrt(max(static[f"{tag}_noise"] ** 2 - white * typical["tt_band"], 0.0))}
    low = rows[VCM_LOW]
    scurve = scurve_run(path=path)
    amplitude = low["noise"]
    strobes = SCURVE_STROBES
    ones = (scurve["sc_ones0"], scurve["sc_ones1"])
    return {"drop": drop, "capacitance": capacitance, "cp": cp,
            "time_hand": integration_time(cp, drop, low["id"]), "time_sim": typical["tt_integration"],
            "period": SCURVE_PERIOD_NS,
            "band": typical["tt_band"], "rows": rows, "amplitude": amplitude, "strobes": strobes, "ones": ones,
            "balanced": {key: static[f"sba_{key}"] for key in ("vds", "gm", "noise")},
            "scurve": scurve_sigma((amplitude, -amplitude), ones, strobes)}


def offset_figures(path: Path, noise: dict) -> dict:
    probe = sensitivity_run(path=path)
    low_probe, high_probe = thresholds(probe, "pr", len(probe_instances()), SENSITIVITY_SEARCH)
    simulated = {name: ((low_probe[index + 1] - low_probe[0]) / PROBE_V, (high_probe[index + 1] - high_probe[0]) / PROBE_V)
                 for index, name in enumerate(PROBED)}
    plain, narrow, narrow_probed = (len(PROBED) + offset for offset in (1, 2, 3))
    narrow_change = ((high_probe[narrow_probed] - high_probe[narrow]) - (low_probe[narrow_probed] - low_probe[narrow])) / PROBE_V
    narrow_sigma = math.sqrt(2) * threshold_sigma(replace(device("M3"), width_um=NARROW_LATCH_UM))
    drop = noise["drop"]
    hand = {vcm: {"M1": 1.0, "M3": latch_sensitivity(row["gm_over_id"], drop)} for vcm, row in noise["rows"].items()}

    mismatch = mismatch_run(path=path)
    low, high = thresholds(mismatch, "mc", SAMPLES, MISMATCH_SEARCH)
    shift = high - low
    pairs = {}
    for first, _ in PAIRS[:3]:
        draws = np.array([mismatch[f"mc_dvt{first.lower()}_{index}"] for index in range(SAMPLES)])
        pairs[first] = {"device": threshold_sigma(device(first)), "hand": pair_sigma(first),
                        "simulated": float(draws.std(ddof=1))}
    change = {name: values[1] - values[0] for name, values in simulated.items()}
    index, worst = worst_sample(shift)
    return {"simulated": simulated, "hand": hand, "pairs": pairs, "change": change,
            "systematic": (low_probe[0], high_probe[0]), "without_nand": (low_probe[plain], high_probe[plain]),
            "narrow_shift": abs(narrow_change) * narrow_sigma, "narrow_sigma": narrow_sigma,
            "offset_hand": offset_sigma(hand[VCM_LOW]), "offset_probe": offset_sigma({n: v[0] for n, v in simulated.items()}),
            "offset_sim": float(low.std(ddof=1)), "offset_mean": float(low.mean()),
            "shift_hand": abs(hand[VCM_HIGH]["M3"] - hand[VCM_LOW]["M3"]) * pair_sigma("M3"),
            "shift_estimate": offset_sigma(change), "shift_std": float(shift.std(ddof=1)),
            "shift_mean": float(shift.mean()), "shift_rms": float(np.sqrt(np.mean(shift ** 2))),
            "worst_index": index, "worst": worst, "low": low, "high": high,
            "resolution": MISMATCH_SEARCH.resolution()}


def slowest_corner(rows: dict[str, dict]) -> str:
    """The corner whose conversion with the half-width tail is longest."""
    return max(rows, key=lambda name: rows[name]["half"]["conversion"])


def timing_figures(path: Path) -> dict:
    rows = {}
    for corner in (SS_COLD, SS_HOT):
        values = slow_run(corner, path=path)
        for variant in ("full", "half"):
            if values[f"{variant}_sense"] < VDD / 2:
                raise ValueError(f"{corner.name}, {variant} tail: OUTP is not high for INP above INN")
        rows[corner.name] = {variant: {"decision": values[f"{variant}_decision"] * 1e9,
                                       "conversion": conversion_time(values[f"{variant}_decision"] * 1e9)}
                             for variant in ("full", "half")}
    slowest = slowest_corner(rows)
    return {"rows": rows, "slowest": slowest,
            "caught": not meets_conversion_limit(rows[slowest]["half"]["conversion"]),
            "decision_limit": (CONVERSION_LIMIT_NS - FIRST_STROBE_NS) / DECISIONS - LOOP_DELAY_NS}


def energy_figures(path: Path) -> dict:
    typical = typical_run(path=path)
    if typical["tt_sense"] < VDD / 2:
        raise ValueError("tt: OUTP is not high for INP above INN")
    parts = switching_energy(typical["tt_tail"])
    energy = typical["tt_energy"]
    return {"parts": parts, "hand": sum(parts.values()), "simulated": energy, "tail": typical["tt_tail"],
            "decision": typical["tt_decision"] * 1e9,
            "power": energy * DECISIONS * SAMPLE_RATE,
            "load_power": (OUTPUT_LOAD_F + VALID_LOAD_F) * VDD * VDD * DECISIONS * SAMPLE_RATE,
            "kick_left": typical["kb_left"],
            "kick_held": typical["kb_diffkick"], "kick_common": typical["kb_cmkick"], "kick_input": typical["kb_diff2"]}


def figures(path: Path = NETLIST) -> dict:
    """Every run, two ngspice processes at a time, then the figures."""
    path = Path(check_netlist(path)).resolve()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(mismatch_run, path=path), pool.submit(typical_chain, path)]
        for future in runs:
            future.result()
    noise = noise_figures(path)
    return {"netlist": path, "noise": noise, "offset": offset_figures(path, noise),
            "timing": timing_figures(path), "energy": energy_figures(path)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hand sizing of the comparator, checked against ngspice")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="comparator netlist from xschem")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    text = render(figures(args.netlist))
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
