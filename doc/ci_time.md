# CI time

Each line is one step of `.ci/run`, timed on an 8-core machine on 2026-12-20. The whole-run, pytest and signoff lines are from `.ci/run` in a fresh clone of main (commit 2753d57) with a copy of ../shared beside it, the signoff lines as its report.json gives them. The packages and make lines are from the earlier fresh clones at 9205ad5 and 5775b9c, and so is the sizing report's share of pytest. Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores.

| Step | Time (s) |
|---|---|
| packages (apt-get update and install, pip) | 7.8 |
| make devices (Magic, two devices) | 1.3 |
| make cells (six cells) | 0.9 |
| make schematics (xschem, comparator) | 0.4 |
| pytest (184 tests) | 78.2 |
| of which the sizing report's rerun (test_committed_report_is_current), at 5775b9c | 42.3 |
| of which tests/test_weights.py (two ngspice runs of the weights bench) | about 10 |
| of which tests/test_comparator_sizing.py (seven ngspice runs, two at a time) | about 26 |
| signoff drc (KLayout and Magic, six cells) | 7.3 |
| signoff lvs (six cells) | 1.3 |
| signoff pex (six cells) | 1.3 |
| signoff spec (weights bench: 5 corners and 30 samples, 2 s each, in parallel) | 12.2 |
| signoff faults (four: mim_spacing_cut, msb_unit_dropped, bridge_large_dnl, bridge_large_inl) | 12.1 |
| signoff goals and lock | 0.1 |
| whole .ci/run | 112 |

The make schematics and test_comparator_sizing.py lines were timed in the comp worktree on 2026-12-20 (pytest --durations), and the pytest line above does not hold them yet. Every ngspice run of the tests and benches uses one thread. signoff runs the 35 weights runs side by side; on two cores the spec line would grow to about 35 s (35 runs of about 2 s, estimated, not timed).
