# CI time

Each line is one step of `.ci/run`, timed on an 8-core machine on 2026-12-20 and 2026-12-21. The whole-run, pytest and signoff lines are from `.ci/run` in a fresh clone of main at commit ecaecbf (2026-12-21, with the SAR logic cells, the buffered comparator, the settling report, the sar_logic schematic and the behavioural model) with a copy of ../shared beside it, the signoff lines as it printed them. The test-file lines were timed one by one in working copies (the comparator and weights files at 5becd26, the ring-check and bus files on their branches). The packages and make lines are from the earlier fresh clones at 9205ad5 and 5775b9c, and so is the sizing report's share of pytest. Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores.

| Step | Time (s) |
|---|---|
| packages (apt-get update and install, pip) | 7.8 |
| make devices (Magic, two devices at 5775b9c, five now) | 1.3 |
| make cells (six cells at 5775b9c, sixteen now, and three xschem netlists) | 0.9 |
| pytest (947 tests) | 217.3 |
| of which the DAC sizing report's rerun (test_committed_report_is_current), at 5775b9c | 42.3 |
| of which tests/test_comparator_sizing.py (its report's ngspice runs) | 26.5 |
| of which tests/test_comparator_bench.py (comparator and kickback benches) | 16.3 |
| of which tests/test_weights.py (two ngspice runs of the weights bench) | 15.4 |
| of which tests/test_check_rings.py (40 tests) | 1.1 |
| of which tests/test_bus.py (41 tests) | 1.4 |
| of which tests/test_cmos_switch.py and tests/test_switch_sizing.py (48 tests, seven ngspice runs of the switch benches), timed on their branch on 2026-12-21 | 26.4 |
| of which tests/test_dnwell_ring.py (45 tests, four Magic extractions), timed alone at 051387c | 4.9 |
| of which tests/test_bootstrap_switch.py (the two-dimensional layout built, checked and extracted by Magic), timed alone at 051387c | 20.8 |
| of which tests/test_device_voltage.py (one hand ngspice run), timed alone at 3d23be4 | 2.8 |
| of which tests/test_bootstrap_bodies.py (no ngspice), timed alone at 3d23be4 | 1.3 |
| of which tests/test_behavioural.py (38 tests, 31 Icarus runs of the behavioural model), timed alone on branch verilog on 2026-12-21 while other runs shared the machine | 3.5 to 4.0 |
| make check-rings (eleven cells, timed alone at 2f97768) | 0.75 |
| make verilog-test (13 conversions in Icarus), timed alone on branch verilog on 2026-12-21 | 0.65 |
| signoff drc (KLayout and Magic, 24 cells) | 16 |
| signoff lvs (24 cells) | 13 |
| signoff pex (24 cells) | 13 |
| signoff spec (weights and comparator benches at 5 corners and 30 samples, kickback, device_voltage and the seven logic benches at 5 corners, in parallel) | 104 |
| signoff faults (ten, side by side: three bench faults rerun spec rows, six ring-check faults and mim_spacing_cut) | 30 |
| signoff goals and lock | 0 |
| whole .ci/run | 368 |

Every ngspice run of the tests and benches uses one thread. signoff runs the 110 bench runs side by side. A weights run takes about 2 s and a comparator run about 5 s (three decks), so on two cores the spec line would grow to about 2.5 minutes (estimated from those run times, not timed).

## Switch study

The switch study (`make switch-study`) is not a step of `.ci/run`. Its tests are, and tests/test_switch_study.py was timed alone on branch study on 2026-12-21, with the figures of commit fd8ecba. Three of its tests run ngspice: the two on-resistance-only runs at tt that test_on_resistance_against_the_hand_figure and test_committed_figures_are_current share, and the ideal sampler's run.

| Step | Time (s) |
|---|---|
| tests/test_switch_study.py (58 tests) | 22.5 |
| of which the two on-resistance-only runs | 20.8 |
| `make switch-study`, not in CI (ten runs, three at a time, each cmos_switch run about 90 s and each bootstrap_switch run 340 to 440 s) | 980 |
| `python3 -m hadtile.studies.switches --switch bootstrap_switch`, not in CI (five runs, three at a time), on the column layout | 746 |
| the same on the two-dimensional layout (commit 48787ac), while two other helpers' runs shared the machine | 1665 |

## Bootstrapped switch reports

`make bootstrap-bodies` (45 device voltage runs, four at a time) takes about 3 minutes and `make bootstrap-sizing` about 8 minutes. Neither is a step of `.ci/run`.
