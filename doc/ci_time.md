# CI time

Each line is one step of `.ci/run`, timed on an 8-core machine on 2026-12-20. The whole-run line is from `.ci/run` in a fresh clone of main (commit 9205ad5) with a copy of ../shared beside it, and the packages line from the first such run of the flow issue. The other lines were timed one by one in a second fresh clone (commit 5775b9c) with an empty HOME, the signoff lines as its report.json gives them. Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores.

| Step | Time (s) |
|---|---|
| packages (apt-get update and install, pip) | 7.8 |
| make devices (Magic, two devices) | 1.3 |
| make cells (six cells) | 0.9 |
| pytest (160 tests) | 68.1 |
| of which the sizing report's rerun (test_committed_report_is_current) | 42.3 |
| of which the other ngspice and Magic tests of the sizing | about 25 |
| signoff drc (KLayout and Magic, six cells) | 8.8 |
| signoff lvs (six cells) | 1.4 |
| signoff pex (six cells) | 1.4 |
| signoff faults (mim_spacing_cut: patch, make, drc) | 9.7 |
| signoff spec and lock | 0.2 |
| whole signoff run | 19.5 |
| whole .ci/run | 104 |

Every ngspice run of the tests uses one thread, so the pytest line should stay near this figure on two cores.
