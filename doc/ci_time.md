# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

Two runs of `rm -rf build && bash .ci/run` in a clean clone of commit 5fbad50, timed by farm-bench, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Both ended with exit status 0, LOCK PASS and SIGNOFF OPEN. Within them, spec took 518 and 426 s and the faults 86 and 101 s.

| figure | least | median | greatest |
|---|---|---|---|
| wall time (s) | 549.3 | 590.6 | 632.0 |
| CPU time, user and system (s) | 1017.3 | 1096.1 | 1174.9 |
| peak memory of one process (MiB) | 441 | 443 | 445 |

Within these runs `signoff run signoff/sc_integrator_sky130.toml` took 604 and 529 s. A third run of the same commit, not under farm-bench, took 707 s in all and 680 s in signoff, of which the spec rows took 565 s and the five planted faults 114 s. The median CPU time is 18.3 core-minutes, against the CI budget of 90 core-minutes (design review DR9).

The capacitor array added little to the 17.9 core-minutes of commit bf8201b (602.7 s of wall time): its extraction, 30 seeds and three nominal corners of the caps bench, which is a single AC point, and three faults, of which only ci_unit_missing simulates. Most of the time is still the op-amp's openloop bench, 33 runs of the extracted op-amp at a tolerance of 1e-7 (doc/opamp.md). The stage and the SG13G2 kit are not built yet, so the figure will grow with every cell, bench and fault.
