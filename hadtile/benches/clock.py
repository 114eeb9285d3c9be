"""Sample clock of the transistor-level benches"""

from __future__ import annotations

import math
from dataclasses import dataclass

VDD = 1.8
PERIOD_NS = 50.0
TRACK_NS = 5.0
EDGE_PS = 50.0


@dataclass(frozen=True)
class Clock:
    """CLKS and CLKSB of a bench that starts in hold.

    A run starts from its operating point with CLKS low, so that the
    bootstrap capacitor charges in the opening hold phase, as long as a
    conversion. Period 0 is a dummy conversion, and the bench measures
    from the tracking phase of period 1. Tracking lasts track_ns between the
    50 % points of CLKS.
    """

    period_ns: float = PERIOD_NS
    track_ns: float = TRACK_NS
    edge_ps: float = EDGE_PS
    vdd: float = VDD

    def __post_init__(self):
        if not 0 < self.edge_ps / 1000 < self.track_ns < self.period_ns:
            raise ValueError(f"a clock needs 0 < edge < tracking < period: edge {self.edge_ps} ps, "
                             f"tracking {self.track_ns} ns, period {self.period_ns} ns")

    @property
    def edge_ns(self) -> float:
        return self.edge_ps / 1000

    @property
    def hold_ns(self) -> float:
        return self.period_ns - self.track_ns

    def rise_ns(self, period: int) -> float:
        """Start of the CLKS rise that begins tracking in a period (0 is the dummy conversion)."""
        return self.hold_ns + period * self.period_ns

    def fall_ns(self, period: int) -> float:
        """Start of the CLKS fall that samples in a period."""
        return self.rise_ns(period) + self.track_ns

    def sample_ns(self, period: int) -> float:
        """The sampling instant, the 50 % point of the CLKS fall."""
        return self.fall_ns(period) + self.edge_ns / 2

    @property
    def measure_ns(self) -> float:
        """The time from which a bench measures: the tracking phase after the dummy conversion."""
        return self.rise_ns(1)

    def stop_ns(self, periods: int) -> float:
        """End of the last of a number of measured periods."""
        if periods < 1:
            raise ValueError(f"a bench measures at least one period, not {periods}")
        return self.rise_ns(1 + periods)

    def sources(self, clks: str = "clks", clksb: str = "clksb") -> list[str]:
        """CLKS low at the start, high for tracking, and CLKSB its complement."""
        timing = f"{self.hold_ns:g}n {self.edge_ns:g}n {self.edge_ns:g}n {self.track_ns - self.edge_ns:g}n " \
                 f"{self.period_ns:g}n"
        return [f"Vclks {clks} 0 pulse(0 {self.vdd:g} {timing})",
                f"Vclksb {clksb} 0 pulse({self.vdd:g} 0 {timing})"]


CLOCK = Clock()

# ngspice lets the time step reach no lower than 1e-11 of the largest step.
# Runs of equal largest steps can stop a few hundred ulps short of a source's
# breakpoint and then need a step below that floor ("timestep too small"),
# which 10 and 20 ps did at the plate edges. The largest step is therefore
# set so that the floor exceeds twice the rounding of a whole period of them.
STEP_FLOOR = 1e-11


def largest_step_ns(stop_ns: float, clock: Clock = CLOCK) -> float:
    """Largest time step, in whole multiples of 0.5 ns, for a run that ends at stop_ns."""
    rounding = math.ulp(stop_ns * 1e-9)
    needed = 2 * math.sqrt(clock.period_ns * 1e-9 * rounding / STEP_FLOOR) * 1e9
    return max(0.5, math.ceil(needed / 0.5) * 0.5)


def transient(stop_ns: float, step_ps: float = 10, clock: Clock = CLOCK) -> str:
    return f"tran {step_ps:g}p {stop_ns:g}n 0 {largest_step_ns(stop_ns, clock):g}n"
