# CI time

Each line is one step of `.ci/run`, timed on an 8-core machine. The packages line comes from a fresh clone of main with an empty HOME on 2026-12-20 (the CI run of the flow issue). The other lines were timed in the switch worktree after reset_switch was added. The make and pytest steps were timed one by one with `time`, and the signoff steps are those reported by one whole `.ci/run`. Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores.

| Step | Time (s) |
|---|---|
| packages (apt-get update and install, pip) | 7.8 |
| make devices (Magic, two devices) | 1.3 |
| make cells (five cells) | 0.7 |
| pytest (97 tests) | 3.5 |
| signoff drc (KLayout and Magic, five cells) | 6.8 |
| signoff lvs (five cells) | 1.1 |
| signoff pex (five cells) | 1.1 |
| signoff spec and lock | 0.2 |
| whole .ci/run | 22.4 |
