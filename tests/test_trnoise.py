"""trnoise repeatability"""

import pytest

from hadtile.spice import TT, Bench, fet_header, result_line, run_ngspice

pytestmark = pytest.mark.ngspice

SAMPLES = (5, 10, 15)


# noise source alone, as the comparator's S-curve drives it
def noise_bench() -> Bench:
    return Bench(
        "trnoise samples",
        ["Vnoise noise 0 dc 0 trnoise(1m 1n 0 0)", "Rnoise noise 0 1k"],
        ["tran 1n 20n"] + [line for index in SAMPLES for line in (
            f"let sample_{index} = v(noise)[{index}]", result_line(f"sample_{index}", f"sample_{index}"))],
        [f"sample_{index}" for index in SAMPLES],
    )


def test_noise_samples_are_read():
    found = run_ngspice("trnoise_read", TT, [noise_bench()], header=fet_header)
    assert any(value != 0.0 for value in found.values())


# fet_header sets .option seed=1, yet ngspice 45 draws the trnoise samples
# anew on every run, so the report's S-curve figure moves between reruns.
@pytest.mark.xfail(strict=True, reason="hadtile:miss:trnoise_repeat, two ngspice runs of one trnoise deck with "
                   ".option seed=1 give different samples")
def test_two_runs_give_the_same_samples():
    first = run_ngspice("trnoise_first", TT, [noise_bench()], header=fet_header)
    second = run_ngspice("trnoise_second", TT, [noise_bench()], header=fet_header)
    assert first == second
