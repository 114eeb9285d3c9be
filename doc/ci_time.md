# CI time

Each line is one step of `.ci/run`, timed on an 8-core machine in a fresh clone of main with an empty HOME on 2026-12-20 (the CI run of the flow issue). Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores. The pytest and whole-run lines come from a later `.ci/run` of branch sizing on an 8-core machine, after tests/test_sizing.py was added. The ngspice and Magic runs of those tests take about 40 s of it, one thread each.

| Step | Time (s) |
|---|---|
| packages (apt-get update and install, pip) | 7.8 |
| make devices (Magic, one device) | 1.4 |
| make cells (four cells) | 0.6 |
| pytest (127 tests) | 41.7 |
| signoff drc (KLayout and Magic, four cells) | 7.2 |
| signoff lvs (four cells) | 1.1 |
| signoff pex (four cells) | 1.1 |
| signoff spec and lock | 0.3 |
| whole .ci/run | 58 |
