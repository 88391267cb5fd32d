# Run time

CI must end within 60 minutes on a machine of 2 cores, and we plan the whole run for 45. The figures below were measured on this machine restricted to two cores with `taskset -c 0,1`, on 2026-12-22.

| run | wall time | command |
|---|---|---|
| whole CI, fresh clone, empty HOME | 17 s | `.ci/run` (pip install, tests, clean build, sign-off) |
| sign-off, whole | 10 s | `signoff run signoff/readpath.toml` after `make all` |
| tests | 1.9 s | `make test` |
| square-law fit and node capacitance, six runs | about 1 s | `make -C doc/runs/square_law` |

No bench runs in the sign-off yet. Each bench gets its time of one run in this table when it is written, together with the core-minutes of a whole sign-off run.
