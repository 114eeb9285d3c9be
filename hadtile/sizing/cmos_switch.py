"""CMOS switch sizing"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from hadtile import extraction
from hadtile.blocks import sampling
from hadtile.blocks.sampling import Size
from hadtile.spice import SS_COLD, TT, Bench, Corner, header_lines, result_line, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "tests" / "cases" / "cmos_switch.extracted.spice"

VCM = 0.9
LOAD_F = 176.9e-15  # MSB node while tracking, dac table of the README
TRACK_NS = 5.0
EDGE_NS = 0.1
SWING_V = 0.81  # half the differential full scale, on each side
LSB_V = 12.7e-3
SETTLE_LSB = 0.25
TAIL_NS = 1.0
RESOLUTION_V = 1e-5
LEVELS = 19  # final inputs of the settling bench, 0.09 V apart

# THD estimate: the dynamic bench's tone, sampled 20 ns into each hold phase
RATE_HZ = 20e6
SAMPLES = 256
CYCLES = 77
AMPLITUDE = 0.9
HARMONICS = range(2, 10)
HOLD_READ_NS = 25.0

# Feedthrough bench: IN steps while the switch is open
FEED_STEP_V = 0.8


def diffusion(width_um: float) -> str:
    """Drain and source of one finger as the kit's xschem symbols give them."""
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def switch_lines(nmos: Size = sampling.NMOS, pmos: Size = sampling.PMOS) -> list[str]:
    """The schematic's subcircuit at any size, each device with its diffusions."""
    lines = [f".subckt cmos_switch {' '.join(sampling.PORTS)}"]
    for device, model, size, fingers in (("MN", "nfet", nmos, nmos.fingers), ("MP", "pfet", pmos, pmos.fingers),
                                         ("MND", "nfet", nmos, nmos.fingers // 2),
                                         ("MPD", "pfet", pmos, pmos.fingers // 2)):
        drain, gate, source = sampling.NETS[device]
        body = sampling.BODY[model]
        lines.append(f"X{device} {drain} {gate} {source} {body} sky130_fd_pr__{model}_01v8 "
                     f"l=0.15 w={size.width_um:g} {diffusion(size.width_um)} m={fingers}")
    return lines + [".ends"]


def levels() -> list[float]:
    low = VCM - SWING_V
    step = 2 * SWING_V / (LEVELS - 1)
    return [round(low + index * step, 4) for index in range(LEVELS)]


# on-resistance over the input range
RESISTANCE_STEP_V = 0.01


def resistance_levels() -> list[float]:
    count = round(2 * SWING_V / RESISTANCE_STEP_V) + 1
    return [round(VCM - SWING_V + index * RESISTANCE_STEP_V, 4) for index in range(count)]


def resistance_bench() -> Bench:
    """The closed switch with OUT held 1 mV under IN, swept over the input range."""
    control = [f"dc Vr_in {VCM - SWING_V:g} {VCM + SWING_V:g} {RESISTANCE_STEP_V:g}",
               "let r_on = 1m / abs(i(Vr_in))"]
    keys = []
    for index in range(len(resistance_levels())):
        key = f"r_on_{index}"
        control += [f"let {key} = r_on[{index}]", result_line(key, key)]
        keys.append(key)
    return Bench(
        "on-resistance",
        ["Vr_vdd r_vdd 0 1.8", "Vr_clks r_clks 0 1.8", "Vr_clksb r_clksb 0 0", "Vr_in r_in 0 0.9",
         "Br_out r_out 0 V=V(r_in)-1m",
         "Xr r_clks r_clksb r_in r_out r_vdd 0 cmos_switch"],
        control, keys)


def resistance(results: dict[str, float]) -> dict[float, float]:
    """On-resistance at each input level, in Ohm."""
    found = {}
    for index, level in enumerate(resistance_levels()):
        value = results[f"r_on_{index}"]
        if not value > 0:
            raise ValueError(f"on-resistance at {level} V is {value}")
        found[level] = value
    return found


def peak(curve: dict[float, float]) -> tuple[float, float]:
    """The highest on-resistance and its input level."""
    if not curve:
        raise ValueError("no on-resistance")
    level = max(curve, key=lambda key: curve[key])
    return curve[level], level


# settling of the largest steps
def settling_bench() -> Bench:
    """Each final input from both ends of the range, read as the track phase ends and TAIL_NS before."""
    end = 1 + TRACK_NS
    netlist = ["Vs_vdd s_vdd 0 1.8",
               f"Vs_clks s_clks 0 PWL(0 0 1n 0 {1 + EDGE_NS:g}n 1.8 {end:g}n 1.8 {end + EDGE_NS:g}n 0)",
               f"Vs_clksb s_clksb 0 PWL(0 1.8 1n 1.8 {1 + EDGE_NS:g}n 0 {end:g}n 0 {end + EDGE_NS:g}n 1.8)"]
    control = [f"tran 5p {end:g}n uic"]
    keys = []
    starts = []
    for index, level in enumerate(levels()):
        for start, tag in ((VCM - SWING_V, "low"), (VCM + SWING_V, "high")):
            node = f"s_out_{index}_{tag}"
            netlist += [f"Vs_in_{index}_{tag} s_in_{index}_{tag} 0 {level:g}",
                        f"Xs_{index}_{tag} s_clks s_clksb s_in_{index}_{tag} {node} s_vdd 0 cmos_switch",
                        f"Cs_{index}_{tag} {node} 0 {LOAD_F:g}"]
            starts.append(f"v({node})={start:g}")
            for key, at in ((f"settle_{index}_{tag}", end), (f"early_{index}_{tag}", end - TAIL_NS)):
                control += [f"meas tran {key} find v({node}) at={at:g}n", result_line(key, key)]
                keys.append(key)
    netlist.append(".ic " + " ".join(starts))
    return Bench("settling", netlist, control, keys)


def settling_errors(results: dict[str, float], read: str = "settle") -> dict[tuple[float, str], float]:
    """Error of each final input and start, in V, positive when OUT is above IN."""
    errors = {}
    for index, level in enumerate(levels()):
        for tag in ("low", "high"):
            errors[(level, tag)] = results[f"{read}_{index}_{tag}"] - level
    return errors


def worst_differential(errors: dict[tuple[float, str], float]) -> tuple[float, float, str]:
    """The largest differential error, P side at level from start, N side mirrored about VCM from the other end."""
    worst = None
    for (level, tag), error in errors.items():
        other = errors.get((round(2 * VCM - level, 4), "high" if tag == "low" else "low"))
        if other is None:
            raise ValueError(f"no mirror of {level} V from the {tag} end")
        value = abs(error - other)
        if worst is None or value > worst[0]:
            worst = (value, level, tag)
    if worst is None:
        raise ValueError("no settling errors")
    return worst


def settles(error_v: float, lsb_v: float = LSB_V, limit_lsb: float = SETTLE_LSB) -> bool:
    return abs(error_v) <= limit_lsb * lsb_v


def tail(early: float, late: float, span_ns: float = TAIL_NS) -> float:
    """Time constant of an error that falls from early to late in span_ns, in s."""
    if not (early * late > 0 and abs(late) < abs(early)):
        raise ValueError(f"an error of {early} V then {late} V does not decay")
    return span_ns * 1e-9 / math.log(early / late)


def slowest(errors: dict[tuple[float, str], float], early: dict[tuple[float, str], float],
            curve: dict[float, float]) -> dict[str, float]:
    """The slowest side, the time constant of its last TAIL_NS, and its on-resistance at the final input."""
    (level, start), error = max(errors.items(), key=lambda item: abs(item[1]))
    found = {"side_mv": abs(error) * 1e3, "side_level": level, "side_from": start}
    # an error at the simulator's resolution has no tail to read
    if abs(error) < RESOLUTION_V:
        return found
    resistance_at = curve[min(curve, key=lambda key: abs(key - level))]
    return found | {"tau": tail(early[(level, start)], error), "r_final": resistance_at}


# distortion of the sampled tone
def tone_hz(samples: int = SAMPLES, cycles: int = CYCLES) -> float:
    return cycles / samples * RATE_HZ


def thd_bench(samples: int = SAMPLES, cycles: int = CYCLES) -> Bench:
    """Both sides sampled from a differential tone; the held difference is read every period."""
    period = 1 / RATE_HZ
    tone = tone_hz(samples, cycles)
    amplitude = AMPLITUDE * SWING_V
    high = TRACK_NS * 1e-9 - EDGE_NS * 1e-9
    netlist = ["Vt_vdd t_vdd 0 1.8",
               f"Vt_clks t_clks 0 PULSE(0 1.8 0 {EDGE_NS:g}n {EDGE_NS:g}n {high:g} {period:g})",
               f"Vt_clksb t_clksb 0 PULSE(1.8 0 0 {EDGE_NS:g}n {EDGE_NS:g}n {high:g} {period:g})",
               f"Vt_inp t_inp 0 SIN({VCM:g} {amplitude:g} {tone:g})",
               f"Vt_inn t_inn 0 SIN({VCM:g} {-amplitude:g} {tone:g})",
               "Xt_p t_clks t_clksb t_inp t_outp t_vdd 0 cmos_switch",
               "Xt_n t_clks t_clksb t_inn t_outn t_vdd 0 cmos_switch",
               f"Ct_p t_outp 0 {LOAD_F:g}", f"Ct_n t_outn 0 {LOAD_F:g}"]
    # the first period only brings OUT to the tone
    stop = (samples + 1) * period
    control = [f"tran 20p {stop:g} 0 20p", "let held = v(t_outp) - v(t_outn)"]
    keys = []
    for index in range(samples):
        key = f"held_{index}"
        at = (index + 1) * period + HOLD_READ_NS * 1e-9
        control += [f"meas tran {key} find held at={at:g}", result_line(key, key)]
        keys.append(key)
    return Bench("thd", netlist, control, keys)


def thd_db(samples: np.ndarray, cycles: int = CYCLES) -> float:
    """Power of harmonics 2 to 9 against the tone, in dBc, from a coherent record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * max(HARMONICS) or not np.all(np.isfinite(samples)):
        raise ValueError("the record must be a finite 1-D array of at least 18 samples")
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    tone = power[cycles]
    if tone <= 0:
        raise ValueError(f"no tone in bin {cycles}")
    harmonics = 0.0
    for order in HARMONICS:
        bin_ = order * cycles % count
        harmonics += power[min(bin_, count - bin_)]
    return 10 * math.log10(harmonics / tone)


def hand_thd(curve: dict[float, float], capacitance: float, frequency: float = 0.0, samples: int = SAMPLES) -> float:
    """THD of tracking alone: each side lags the tone by its on-resistance at the input times the capacitance.

    The lag is slow against the 5 ns track phase, so each sample is the tone
    less R(v) C dv/dt, read from the DC on-resistance. Charge injection is
    left out.
    """
    levels = np.array(sorted(curve))
    values = np.array([curve[level] for level in levels])
    amplitude = AMPLITUDE * SWING_V
    omega = 2 * math.pi * (frequency or tone_hz())
    phase = 2 * np.pi * np.arange(samples) / samples
    swing = amplitude * np.sin(phase)
    lag = capacitance * omega * amplitude * np.cos(phase)
    held = 2 * swing - lag * (np.interp(VCM + swing, levels, values) + np.interp(VCM - swing, levels, values))
    return thd_db(held, cycles=1)


# feedthrough of the open switch
def feedthrough_bench(extracted: Path = EXTRACTED) -> Bench:
    """The extracted switch held open while IN steps by FEED_STEP_V, then a known charge into OUT.

    The charge, 10 uA for 1 ns, measures all that OUT carries (load, wiring,
    junctions and the channels of the dummies, which are on while the switch
    is open), so that the step can be set against the extracted coupling.
    """
    low = VCM - FEED_STEP_V / 2
    return Bench(
        "feedthrough",
        [f".include {extracted}",
         "Vf_vdd f_vdd 0 1.8", "Vf_clks f_clks 0 0", "Vf_clksb f_clksb 0 1.8",
         f"Vf_in f_in 0 PWL(0 {low:g} 1n {low:g} 1.1n {low + FEED_STEP_V:g})",
         "Xf f_clks f_clksb f_in f_out f_vdd 0 cmos_switch",
         f"Cf f_out 0 {LOAD_F:g}", "If 0 f_out PWL(0 0 3n 0 3.01n 10u 4.01n 10u 4.02n 0)",
         f".ic v(f_out)={VCM:g}"],
        ["tran 5p 5n uic",
         "meas tran f_before find v(f_out) at=0.9n", "meas tran f_after find v(f_out) at=3n",
         "meas tran f_charged find v(f_out) at=5n",
         f"let f_ratio = (f_after - f_before) / {FEED_STEP_V:g}",
         "let f_total = 10u * 1.01n / (f_charged - f_after)",
         result_line("f_ratio", "f_ratio"), result_line("f_total", "f_total")],
        ["f_ratio", "f_total"],
    )


def coupling(extracted: Path = EXTRACTED) -> dict[str, float]:
    """Extracted wiring capacitance from IN to OUT and all wiring on OUT, in F."""
    pairs = extraction.load(extracted).pairs
    between = extraction.between(pairs, "IN", "OUT")
    if between <= 0:
        raise ValueError(f"{extracted}: no capacitance between IN and OUT")
    total = sum(value for nets, value in pairs.items() if "OUT" in nets)
    return {"coupling_f": between, "out_wiring_f": total}


def hand_feedthrough(coupling_f: float, total_f: float) -> float:
    """The capacitive divider from IN onto OUT."""
    if not 0 < coupling_f < total_f:
        raise ValueError(f"coupling {coupling_f} F must be positive and below the total {total_f} F")
    return coupling_f / total_f


def run_switch(corner: Corner, nmos: Size, pmos: Size, thd: bool, tracking_c: float = 0.0) -> dict[str, float]:
    """On-resistance and settling, with the THD estimate on request, at one corner and size.

    The hand THD takes the capacitance of this corner's settling tail, or
    tracking_c where every step settled too far to read one.
    """
    name = f"cmos_switch_{corner.name}_n{nmos.fingers}x{nmos.width_um:g}_p{pmos.fingers}x{pmos.width_um:g}"
    name = name.replace(".", "p")
    subckt = Bench("switch", switch_lines(nmos, pmos), [], [])
    results = run_ngspice(name, corner, [subckt, resistance_bench(), settling_bench()], header=header_lines)
    curve = resistance(results)
    errors = settling_errors(results)
    worst, level, start = worst_differential(errors)
    r_peak, r_level = peak(curve)
    figures = {"r_peak": r_peak, "r_level": r_level,
               "settle_mv": worst * 1e3, "settle_level": level, "settle_from": start}
    figures.update(slowest(errors, settling_errors(results, "early"), curve))

    # The tone runs alone, because every instance of a deck shares its time steps.
    if thd:
        results = run_ngspice(f"{name}_thd", corner, [subckt, thd_bench()], header=header_lines)
        figures["thd_db"] = thd_db(np.array([results[f"held_{index}"] for index in range(SAMPLES)]))
        if "tau" in figures:
            tracking_c = figures["tau"] / figures["r_final"]
        if tracking_c:
            figures["tracking_c"] = tracking_c
            figures["hand_thd_db"] = hand_thd(curve, tracking_c)
    return figures


def size_of(text: str) -> Size:
    """FINGERSxWIDTH, such as 8x2."""
    try:
        fingers, width = text.lower().split("x")
        return Size(int(fingers), float(width))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not FINGERSxWIDTH") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="On-resistance, settling, THD and feedthrough of cmos_switch")
    parser.add_argument("--nmos", type=size_of, default=sampling.NMOS, help="fingers x width (um) of MN")
    parser.add_argument("--pmos", type=size_of, default=sampling.PMOS, help="fingers x width (um) of MP")
    parser.add_argument("--no-thd", action="store_true", help="leave out the THD estimate (about 50 s a corner)")
    args = parser.parse_args(argv)

    print(f"cmos_switch: MN {args.nmos.fingers} x {args.nmos.width_um:g} um, "
          f"MP {args.pmos.fingers} x {args.pmos.width_um:g} um, load {LOAD_F * 1e15:g} fF", flush=True)
    failed = False
    tracking_c = 0.0
    for corner in (SS_COLD, TT):
        figures = run_switch(corner, args.nmos, args.pmos, thd=not args.no_thd, tracking_c=tracking_c)
        tracking_c = figures.get("tracking_c", tracking_c)
        ok = settles(figures["settle_mv"] * 1e-3)
        failed |= not ok
        print(f"{corner.name}: on-resistance peak {figures['r_peak']:.0f} Ohm at {figures['r_level']:.2f} V")
        print(f"{corner.name}: worst differential settling error {figures['settle_mv']:.3f} mV "
              f"(P side to {figures['settle_level']:.2f} V from the {figures['settle_from']} end), "
              f"limit {SETTLE_LSB * LSB_V * 1e3:.2f} mV: {'ok' if ok else 'FAIL'}")
        if "tau" in figures:
            print(f"{corner.name}: slowest side {figures['side_mv']:.3f} mV to {figures['side_level']:.2f} V "
                  f"from the {figures['side_from']} end, its last {TAIL_NS:g} ns with {figures['tau'] * 1e9:.3f} ns, "
                  f"against {figures['r_final'] * LOAD_F * 1e9:.3f} ns for {figures['r_final']:.0f} Ohm "
                  f"into the load alone")
        if "thd_db" in figures:
            print(f"{corner.name}: THD at {tone_hz() / 1e6:.3f} MHz, {AMPLITUDE:g} of full scale, "
                  f"held {HOLD_READ_NS - TRACK_NS:g} ns: {figures['thd_db']:.1f} dBc")
        if "hand_thd_db" in figures:
            print(f"{corner.name}: THD of tracking alone by hand, on-resistance into the "
                  f"{figures['tracking_c'] * 1e15:.1f} fF of the ss_cold settling tail: {figures['hand_thd_db']:.1f} dBc")

    if EXTRACTED.is_file():
        wiring = coupling()
        results = run_ngspice("cmos_switch_feedthrough", TT, [feedthrough_bench()], header=header_lines)
        hand = hand_feedthrough(wiring["coupling_f"], results["f_total"])
        print(f"tt: feedthrough of the open extracted switch {results['f_ratio'] * 100:.2f} % of an IN step, "
              f"hand {hand * 100:.2f} % ({wiring['coupling_f'] * 1e15:.2f} fF IN to OUT over "
              f"{results['f_total'] * 1e15:.1f} fF on OUT, of which {wiring['out_wiring_f'] * 1e15:.2f} fF wiring "
              f"and {LOAD_F * 1e15:g} fF load)")
    else:
        print(f"no {EXTRACTED}: run make fixtures", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
