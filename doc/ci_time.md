# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

Two runs of `rm -rf build && bash .ci/run` in a clean clone of commit bf8201b, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Both ended with exit status 0, LOCK PASS and SIGNOFF OPEN.

| figure | least | median | greatest |
|---|---|---|---|
| wall time (s) | 600.8 | 602.7 | 604.5 |
| CPU time, user and system (s) | 1072.4 | 1076.6 | 1080.7 |
| peak memory of one process (MiB) | 398 | 398 | 398 |

Within these runs `signoff run signoff/sc_integrator_sky130.toml` took 580 and 587 s, of which the spec rows took 480 and 485 s and the two planted faults 94 and 106 s. The median CPU time is 17.9 core-minutes, against the CI budget of 90 core-minutes (design review DR9).

The op-amp's openloop bench makes most of the rise from the 4.0 core-minutes of commit 70ad1f6 on the same host (185.5 s of wall time): 33 runs of the extracted op-amp at a tolerance of 1e-7, three corners and 30 seeds (doc/opamp.md). The capacitor array, the stage and the SG13G2 kit are not built yet, so the figure will grow with every cell, bench and fault.
