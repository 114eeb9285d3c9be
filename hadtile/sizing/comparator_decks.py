"""Comparator sizing benches"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from hadtile.sizing.comparator_netlist import PAIRS, PORTS, device
from hadtile.sizing.comparator_plan import (CLOCK_DELAY_NS, CLOCK_HIGH_NS, DAC_NODE_F, INDUCTOR_H, OUTPUT_LOAD_F,
                                            SLOT_NS, VALID_LOAD_F, VCM_HIGH, VCM_LOW, VDD)
from hadtile.spice import Bench, result_line

# Inner nodes that the static case holds at VDD
HELD = ("dp", "dn", "latchp", "latchn")


# Benches

def comparator(tag: str, subckt: str = "comparator", parameters: str = "") -> str:
    nets = " ".join(f"{tag}{port.lower()}" if port != "VSS" else "0" for port in PORTS)
    return f"X{tag} {nets} {subckt} {parameters}".rstrip()


def inner(tag: str, name: str, parameter: str) -> str:
    """An inner device's parameter: each device is one instance with m = fingers, so the values are its total."""
    kind = device(name).model
    return f"@m.x{tag}.x{name.lower()}.m{kind}[{parameter}]"


def supplies(tag: str, vcm: float) -> list[str]:
    return [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {vcm:g}"]


def differential(tag: str, source: str) -> list[str]:
    """Inputs at the common mode plus and minus half of the voltage of node source."""
    return [f"E{tag}p {tag}inp {tag}cm {source} 0 0.5", f"E{tag}n {tag}inn {tag}cm {source} 0 -0.5"]


def static_bench(tag: str, vcm: float) -> Bench:
    """CLK high, both inputs at vcm, DP, DN and both latch nodes held at VDD through inductors.

    This is the start of the integration: the input pair conducts into its
    drains, and nothing else on them does. The inductors hold the DC point and
    are open for every frequency of the noise band, so they add no noise.
    """
    netlist = supplies(tag, vcm) + [f"V{tag}clk {tag}clk 0 {VDD:g}", f"V{tag}d {tag}d 0 dc 0 ac 1"]
    netlist += differential(tag, f"{tag}d") + [comparator(tag)]
    netlist += [f"L{tag}{node} x{tag}.{node} {tag}vdd {INDUCTOR_H:g}" for node in HELD]
    values = {"id": inner(tag, "M1", "id"), "gm": inner(tag, "M1", "gm"), "gds": inner(tag, "M1", "gds"),
              "vth1": inner(tag, "M1", "vth"), "vth5": inner(tag, "M5", "vth"), "tail": f"v(x{tag}.tail)"}
    control = ["op"]
    keys = []
    for key, vector in values.items():
        control += [f"let {tag}_{key} = {vector}", result_line(f"{tag}_{key}", f"{tag}_{key}")]
        keys.append(f"{tag}_{key}")
    return Bench(f"integration at VCM {vcm:g} V", netlist, control, keys)


def balanced_bench(tag: str, vcm: float) -> Bench:
    """CLK high and both inputs at vcm with nothing held: the DC point is the latch's balanced point."""
    netlist = supplies(tag, vcm) + [f"V{tag}clk {tag}clk 0 {VDD:g}", f"V{tag}d {tag}d 0 dc 0 ac 1"]
    netlist += differential(tag, f"{tag}d") + [comparator(tag)]
    values = {"vds": inner(tag, "M1", "vds"), "gm": inner(tag, "M1", "gm")}
    control = []
    for key, vector in values.items():
        control += [f"let {tag}_{key} = {vector}", result_line(f"{tag}_{key}", f"{tag}_{key}")]
    control += [f"noise v(x{tag}.latchp, x{tag}.latchn) V{tag}d dec 20 1k $noise_band",
                result_line(f"{tag}_noise", "inoise_total")]
    return Bench(f"balanced latch at VCM {vcm:g} V", netlist, control, [f"{tag}_vds", f"{tag}_gm", f"{tag}_noise"])


def latch_threshold_bench(tag: str = "vt") -> Bench:
    """M3 alone with gate and drain at VDD and its source at VDD/2, near where it starts to conduct."""
    latch = device("M3")
    netlist = [f"V{tag}dd {tag}dd 0 {VDD:g}", f"V{tag}s {tag}s 0 {VDD / 2:g}",
               f"X{tag} {tag}dd {tag}dd {tag}s 0 {latch.model} L={latch.length_um:g} W={latch.width_um:g} nf=1 "
               f"mult={latch.fingers} m={latch.fingers}"]
    control = ["op", f"let {tag}_vth = @m.x{tag}.m{latch.model}[vth]", result_line(f"{tag}_vth", f"{tag}_vth"),
               f'set latch_threshold = "$&{tag}_vth"']
    return Bench("NMOS latch threshold", netlist, control, [f"{tag}_vth"])


def noise_bench(tag: str, vcm: float) -> Bench:
    """.noise of the static case, DP - DN over the band that the simulated integration time sets."""
    control = [f"noise v(x{tag}.dp, x{tag}.dn) V{tag}d dec 20 1k $noise_band",
               result_line(f"{tag}_noise", "inoise_total"),
               "setplot previous", f"let {tag}_edge = length(inoise_spectrum) - 1",
               f"let {tag}_white = inoise_spectrum[{tag}_edge]", result_line(f"{tag}_white", f"{tag}_white")]
    return Bench(f".noise at VCM {vcm:g} V", [], control, [f"{tag}_noise", f"{tag}_white"])


def clock(tag: str, cycles: int, period_ns: float = SLOT_NS, high_ns: float = CLOCK_HIGH_NS,
          delay_ns: float = CLOCK_DELAY_NS) -> str:
    return f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} {delay_ns:g}n 20p 20p {high_ns:g}n {period_ns:g}n {cycles})"


def timing_bench(tag: str, vin: float, subckt: str = "comparator", integration: bool = False) -> Bench:
    """Three strobes at a fixed input; the second is measured, after a full cycle from the DC point.

    With integration set, the time DP takes to fall by the latch threshold is
    measured too, and it sets the band of the noise benches that follow.
    """
    netlist = supplies(tag, VCM_LOW) + [clock(tag, 3), f"V{tag}in {tag}in 0 {vin:g}"]
    netlist += differential(tag, f"{tag}in") + [comparator(tag, subckt)]
    netlist += [f"C{tag}p {tag}outp 0 {OUTPUT_LOAD_F:g}", f"C{tag}n {tag}outn 0 {OUTPUT_LOAD_F:g}",
                f"C{tag}v {tag}valid 0 {VALID_LOAD_F:g}"]
    stop = CLOCK_DELAY_NS + 2 * SLOT_NS
    control = [f"tran 5p {stop:g}n",
               f"meas tran {tag}_strobe when v({tag}clk)={VDD / 2:g} rise=2",
               f"meas tran {tag}_valid when v({tag}valid)={VDD / 2:g} rise=2",
               f"let {tag}_decision = {tag}_valid - {tag}_strobe",
               f"let {tag}_at = {tag}_strobe + {CLOCK_HIGH_NS - 0.1:g}n",
               f"let {tag}_out = v({tag}outp) - v({tag}outn)",
               f"meas tran {tag}_sense find {tag}_out at=$&{tag}_at",
               f"let {tag}_from = {tag}_strobe - 0.1n",
               f"let {tag}_to = {tag}_from + {SLOT_NS:g}n",
               f"meas tran {tag}_charge integ i(V{tag}vdd) from=$&{tag}_from to=$&{tag}_to",
               f"let {tag}_energy = -{tag}_charge * {VDD:g}",
               f"meas tran {tag}_tail find v(x{tag}.tail) at=$&{tag}_from"]
    keys = [f"{tag}_decision", f"{tag}_sense", f"{tag}_energy", f"{tag}_tail"]
    if integration:
        control += [f"let {tag}_upper = {VDD:g} - 0.1 * $latch_threshold",
                    f"let {tag}_lower = {VDD:g} - $latch_threshold",
                    f"meas tran {tag}_start when v(x{tag}.dp)=$&{tag}_upper fall=2",
                    f"meas tran {tag}_end when v(x{tag}.dp)=$&{tag}_lower fall=2",
                    f"let {tag}_integration = ({tag}_end - {tag}_start) / 0.9",
                    f"let {tag}_band = 0.5 / {tag}_integration",
                    f'set noise_band = "$&{tag}_band"']
        keys += [f"{tag}_integration", f"{tag}_band"]
    control += [result_line(key, key) for key in keys]
    return Bench(f"decision of {subckt} at {vin * 1e3:.3f} mV", netlist, control, keys)


def kickback_bench(tag: str, vin: float) -> Bench:
    """The inputs on the DAC's MSB node capacitance, floating; three strobes.

    1 TOhm to the set levels gives the DC point and leaves the nodes floating
    for the run.
    """
    netlist = supplies(tag, VCM_LOW) + [clock(tag, 3)]
    for side, level in (("p", VCM_LOW + vin / 2), ("n", VCM_LOW - vin / 2)):
        netlist += [f"V{tag}set{side} {tag}set{side} 0 {level:g}", f"R{tag}{side} {tag}in{side} {tag}set{side} 1T",
                    f"C{tag}{side} {tag}in{side} 0 {DAC_NODE_F:g}"]
    netlist += [comparator(tag)]
    netlist += [f"C{tag}op {tag}outp 0 {OUTPUT_LOAD_F:g}", f"C{tag}on {tag}outn 0 {OUTPUT_LOAD_F:g}",
                f"C{tag}v {tag}valid 0 {VALID_LOAD_F:g}"]
    stop = CLOCK_DELAY_NS + 2 * SLOT_NS + 0.2
    control = [f"tran 5p {stop:g}n", f"let {tag}_in = v({tag}inp) - v({tag}inn)"]
    for index in (2, 3):
        control += [f"meas tran {tag}_strobe{index} when v({tag}clk)={VDD / 2:g} rise={index}",
                    f"let {tag}_before{index} = {tag}_strobe{index} - 0.05n",
                    f"meas tran {tag}_diff{index} find {tag}_in at=$&{tag}_before{index}",
                    f"meas tran {tag}_cm{index} find v({tag}inp) at=$&{tag}_before{index}"]
    control += [f"let {tag}_held = {tag}_strobe2 + {CLOCK_HIGH_NS - 0.1:g}n",
                f"meas tran {tag}_cmheld find v({tag}inp) at=$&{tag}_held",
                f"meas tran {tag}_diffheld find {tag}_in at=$&{tag}_held",
                f"let {tag}_left = {tag}_diff3 - {tag}_diff2",
                f"let {tag}_cmkick = {tag}_cmheld - {tag}_cm2",
                f"let {tag}_diffkick = {tag}_diffheld - {tag}_diff2"]
    keys = [f"{tag}_left", f"{tag}_cmkick", f"{tag}_diffkick", f"{tag}_diff2"]
    control += [result_line(key, key) for key in keys]
    return Bench("kickback onto the DAC", netlist, control, keys)


def bisection(tag: str, count: int, centre: str, half: float, steps: int, stop_ns: float) -> list[str]:
    """Control lines that find every comparator's threshold at once by bisection of its input.

    The bracket of comparator k is {centre}[k] +- half; the result is left in {tag}_found.
    Every step is one transient of all comparators from their DC point with CLK low.
    """
    lines = ["setplot const", f"let {tag}_low = {centre} - {half:g}", f"let {tag}_high = {centre} + {half:g}",
             f"let {tag}_out = vector({count}) * 0", f"repeat {steps}", f"let {tag}_mid = ({tag}_low + {tag}_high) / 2"]
    for index in range(count):
        lines += [f"let {tag}_plus = {tag}_mid[{index}] / 2", f"let {tag}_minus = -{tag}_mid[{index}] / 2",
                  f"alter V{tag}p{index} dc = $&{tag}_plus", f"alter V{tag}n{index} dc = $&{tag}_minus"]
    lines += [f"tran 10p {stop_ns:g}n", f"let {tag}_last = length(time) - 1"]
    lines += [f"let {tag}_out[{index}] = v({tag}{index}outp)[{tag}_last] - v({tag}{index}outn)[{tag}_last]"
              for index in range(count)]
    lines += ["setplot const", "destroy all",
              f"let {tag}_up = {tag}_out gt 0",
              f"let {tag}_high = {tag}_up * {tag}_mid + (1 - {tag}_up) * {tag}_high",
              f"let {tag}_low = {tag}_up * {tag}_low + (1 - {tag}_up) * {tag}_mid", "end",
              f"let {tag}_found = ({tag}_low + {tag}_high) / 2"]
    return lines


@dataclass(frozen=True)
class Search:
    """Brackets of the two threshold searches: the low common mode, then the high one about it."""

    half_low: float = 40e-3
    steps_low: int = 12
    half_high: float = 2.5e-3
    steps_high: int = 8
    stop_ns: float = 1.0

    def resolution(self) -> tuple[float, float]:
        return 2 * self.half_low / 2 ** self.steps_low, 2 * self.half_high / 2 ** self.steps_high


def threshold_bench(tag: str, instances: list[tuple[str, str]], search: Search = Search(),
                    read_pairs: bool = False) -> Bench:
    """Input thresholds of several comparators at both decision common modes.

    INP - INN is split evenly about the common mode, so moving VCM leaves the
    differential input alone.
    """
    count = len(instances)
    netlist = [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {VCM_LOW:g}",
               f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} 0.1n 20p 20p 5n 10n)"]
    for index, (subckt, parameters) in enumerate(instances):
        name = f"{tag}{index}"
        netlist += [f"V{tag}p{index} {name}inp {tag}cm dc 0", f"V{tag}n{index} {name}inn {tag}cm dc 0",
                    f"X{name} {tag}clk {name}inp {name}inn {name}outp {name}outn {name}valid {tag}vdd 0 "
                    f"{subckt} {parameters}".rstrip()]
    control = [f"let {tag}_zero = vector({count}) * 0"]
    keys = []
    if read_pairs:
        # CLK low: both devices of each pair sit at the same bias, so their
        # threshold difference is the difference of their mismatch draws
        control += ["op"]
        for index in range(count):
            for first, second in PAIRS[:3]:
                key = f"{tag}_dvt{first.lower()}_{index}"
                control += [f"let {key} = {inner(f'{tag}{index}', first, 'vth')} - {inner(f'{tag}{index}', second, 'vth')}",
                            result_line(key, key)]
                keys.append(key)
    control += bisection(tag, count, f"{tag}_zero", search.half_low, search.steps_low, search.stop_ns)
    control += [f"let {tag}_atlow = {tag}_found", f"alter V{tag}cm dc = {VCM_HIGH:g}"]
    control += bisection(tag, count, f"{tag}_atlow", search.half_high, search.steps_high, search.stop_ns)
    control += [f"let {tag}_athigh = {tag}_found"]
    for index in range(count):
        for name in ("atlow", "athigh"):
            control += [f"let {tag}_value = {tag}_{name}[{index}]", result_line(f"{tag}_{name}{index}", f"{tag}_value")]
            keys.append(f"{tag}_{name}{index}")
    return Bench(f"thresholds of {count} comparators", netlist, control, keys)


def thresholds(values: dict[str, float], tag: str, count: int, search: Search) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds at both common modes; one that ends on its bracket's edge was not found."""
    low = np.array([values[f"{tag}_atlow{index}"] for index in range(count)])
    high = np.array([values[f"{tag}_athigh{index}"] for index in range(count)])
    step_low, step_high = search.resolution()
    for name, found, centre, half, step in (("0.9 V", low, 0.0, search.half_low, step_low),
                                           (f"{VCM_HIGH:g} V", high, low, search.half_high, step_high)):
        outside = np.flatnonzero(np.abs(found - centre) > half - step)
        if outside.size:
            raise ValueError(f"threshold of comparator {outside[0]} at {name} lies outside its bracket "
                             f"+-{half * 1e3:g} mV")
    return low, high


def scurve_bench(tag: str, amplitude: float, inputs: tuple[float, ...], cycles: int,
                 period_ns: float = 1.0, high_ns: float = 0.45) -> Bench:
    """Comparators clocked at fixed inputs with trnoise added to each input.

    The noise steps once a strobe period, and each strobe comes 50 ps before a
    step, about where the integration is half done, so that every decision sees
    one noise sample at its full amplitude.
    """
    netlist = [f"V{tag}vdd {tag}vdd 0 {VDD:g}", f"V{tag}cm {tag}cm 0 {VCM_LOW:g}",
               f"V{tag}clk {tag}clk 0 pulse(0 {VDD:g} {period_ns - 0.06:g}n 20p 20p {high_ns:g}n {period_ns:g}n)"]
    for index, level in enumerate(inputs):
        name = f"{tag}{index}"
        netlist += [f"V{name}level {name}level 0 {level:g}",
                    f"V{name}noise {name}sum {name}level dc 0 trnoise({amplitude:g} {period_ns:g}n 0 0)",
                    f"E{name}p {name}inp {tag}cm {name}sum 0 0.5", f"E{name}n {name}inn {tag}cm {name}sum 0 -0.5",
                    f"X{name} {tag}clk {name}inp {name}inn {name}outp {name}outn {name}valid {tag}vdd 0 comparator"]
    step_ps = 5
    stop = period_ns * (cycles + 1)
    # read the latch nodes, because the outputs follow them only after the buffers' delay
    latch = [(f"v(x{tag}{index}.latchp)", f"v(x{tag}{index}.latchn)") for index in range(len(inputs))]
    control = [f"tran {step_ps}p {stop:g}n", "linearize " + " ".join(" ".join(pair) for pair in latch)]
    keys = []
    for index, (high, low) in enumerate(latch):
        control += [f"let {tag}_diff{index} = {high} - {low}", f"let {tag}_ones{index} = 0"]
    read = period_ns - 0.05 + high_ns - 0.05
    control += [f"let {tag}_cycle = 0", f"while {tag}_cycle < {cycles}",
                f"let {tag}_index = floor((({tag}_cycle * {period_ns:g}) + {read:g}) * 1000 / {step_ps})"]
    control += [f"let {tag}_ones{index} = {tag}_ones{index} + ({tag}_diff{index}[{tag}_index] gt 0)"
                for index in range(len(inputs))]
    control += [f"let {tag}_cycle = {tag}_cycle + 1", "end"]
    for index in range(len(inputs)):
        control.append(result_line(f"{tag}_ones{index}", f"{tag}_ones{index}"))
        keys.append(f"{tag}_ones{index}")
    return Bench(f"S-curve of {len(inputs)} inputs over {cycles} strobes", netlist, control, keys)
