# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

One run of `rm -rf build && bash .ci/run` in a clean clone of commit 9eee6c3, with the stage as finally sized, timed by farm-bench, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Every check ran to its end. The run ended with exit status 1, because the lock check refused a row of signoff/pending that is not on the locked list; the row was taken out, and the clean-clone run of the final commit on all cores passed. `signoff run signoff/sc_integrator_sky130.toml` took 1373 s, spec 1096 s and the faults 275 s.

| figure | value |
|---|---|
| wall time (s) | 1424.5 |
| CPU time, user and system (s) | 2721.7 |
| peak memory of one process (MiB) | 524 |

The CPU time is 45.4 core-minutes against the CI budget of 90 core-minutes (design review DR9), and the wall time 23.7 minutes against 60. A run of the intermediate sizing, commit 0535617, took 1670.7 s and 53.6 core-minutes the same way, with exit status 0. The stage added three settle and three ratio runs of the extracted stage, each a transient of about 9 us (settle) or 28 us (ratio) over some 2,400 lines of extracted netlist, one standby run, the stage's extraction and DRC, and the bias_gate_removed fault, which rebuilds the layouts and runs standby once more. Only one run of each commit was made, so no spread is given. The SG13G2 kit is not built yet.

## Earlier measurement

Two runs of commit 6cd4b90, before the stage, measured the same way: median wall time 635.2 s (572.4 to 697.9), CPU time 1193.8 s (1081.5 to 1306.1), 19.9 core-minutes; signoff took 670 and 556 s.
