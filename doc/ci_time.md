# CI time

Each line is one step of `.ci/run`, timed on the run named below. Keep the table current when you add a cell, bench or fault. The whole run must end within 60 minutes, and the plan holds it under 45 minutes on two cores.

| Step | Time (s) | Run |
|---|---|---|
| packages (apt-get and pip) | pending | |
| make devices (Magic, one device) | pending | |
| make cells (four cells) | pending | |
| pytest | pending | |
| signoff drc (KLayout and Magic, four cells) | pending | |
| signoff lvs (four cells) | pending | |
| signoff pex (four cells) | pending | |
| signoff spec, lock | pending | |
| whole .ci/run | pending | |
