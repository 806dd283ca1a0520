# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

One run of `rm -rf build && bash .ci/run` in a clean clone of commit 0535617, the first with the whole stage, timed by farm-bench, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. It ended with exit status 0, LOCK PASS and SIGNOFF OPEN. Within it, `signoff run signoff/sc_integrator_sky130.toml` took 1599 s: spec 1357 s and the faults 241 s.

| figure | value |
|---|---|
| wall time (s) | 1670.7 |
| CPU time, user and system (s) | 3215.1 |
| peak memory of one process (MiB) | 539 |

The CPU time is 53.6 core-minutes against the CI budget of 90 core-minutes (design review DR9), and the wall time 27.8 minutes against 60. The stage added 33.7 core-minutes to the 19.9 of commit 6cd4b90: three settle and three ratio runs of the extracted stage, each a transient of about 9 us (settle) or 28 us (ratio) over some 2,400 lines of extracted netlist, one standby run, the stage's extraction and DRC, and the bias_gate_removed fault, which rebuilds the layouts and runs standby once more. The op-amp grew in the same issue, which lengthens its 33 openloop runs. Only one run was made, so no spread is given. The SG13G2 kit is not built yet.

## Earlier measurement

Two runs of commit 6cd4b90, before the stage, measured the same way: median wall time 635.2 s (572.4 to 697.9), CPU time 1193.8 s (1081.5 to 1306.1), 19.9 core-minutes; signoff took 670 and 556 s.
