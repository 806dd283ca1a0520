# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

Two runs of `rm -rf build && bash .ci/run` in a clean clone of commit 6cd4b90, timed by farm-bench, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Both ended with exit status 0, LOCK PASS and SIGNOFF OPEN. Within them, spec took 550 and 431 s and the faults 119 and 124 s.

| figure | least | median | greatest |
|---|---|---|---|
| wall time (s) | 572.4 | 635.2 | 697.9 |
| CPU time, user and system (s) | 1081.5 | 1193.8 | 1306.1 |
| peak memory of one process (MiB) | 441 | 444 | 446 |

Within these runs `signoff run signoff/sc_integrator_sky130.toml` took 670 and 556 s. The median CPU time is 19.9 core-minutes, against the CI budget of 90 core-minutes (design review DR9).

The median rose by 1.6 core-minutes from the 18.3 of commit 5fbad50, which is less than the spread between two runs of either commit. The deadstart bench adds three runs of the extracted op-amp, each two transients of 30 clock periods at the signoff tolerance, and the cmfb_refresh_stuck fault extracts the op-amp once more and runs the same three. Most of the time is still the op-amp's openloop bench, 33 runs of the extracted op-amp at a tolerance of 1e-7 (doc/opamp.md). The stage and the SG13G2 kit are not built yet, so the figure will grow with every cell, bench and fault.
