"""Comparator budgets and timing plan"""

from hadtile.spice import Corner

SS_HOT = Corner("ss_hot", "ss", "high", 85.0)

VDD = 1.8
VCM_LOW = 0.9
VCM_HIGH = 0.957
LSB_V = 12.83e-3

# Budgets
NOISE_TARGET_V = 1.6e-3
NOISE_STRETCH_LSB = 0.25
SHIFT_LIMIT_LSB = 0.1
SAMPLE_RATE = 20e6
POWER_BUDGET_W = 60e-6
ENERGY_BUDGET_J = 0.36e-12
KICKBACK_BUDGET_LSB = 0.03

# Timing plan: first strobe, then eight slots of a decision and the loop delay
CONVERSION_LIMIT_NS = 45.0
CONVERSION_TARGET_NS = 38.0
DECISIONS = 8
FIRST_STROBE_NS = 1.5
SLOT_NS = 4.5
PLAN_DECISION_NS = 0.8
LOOP_DELAY_NS = SLOT_NS - PLAN_DECISION_NS

# Bench loads and clock: the registers' data inputs on each output, and the
# clock of about 16 flip-flops with its wiring on VALID (design review row 17)
OUTPUT_LOAD_F = 15e-15
VALID_LOAD_F = 70e-15
# MSB node of the dac as tracking ends, from the report Capacitor DAC sizing
DAC_NODE_F = 176.875e-15
CLOCK_DELAY_NS = 0.5
CLOCK_HIGH_NS = 1.5
INDUCTOR_H = 1e6

SAMPLES = 30
SEED = 1

PROBE_V = 20e-3
NARROW_LATCH_UM = 1.0
