# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

Two runs of `rm -rf build && bash .ci/run` in a clean clone of commit 884df49, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Both ended with exit status 0 and SIGNOFF OPEN. An earlier single run under `taskset -c 0,1`, on a clean clone of commit b865712, took 80 s of wall time.

| figure | least | median | greatest |
|---|---|---|---|
| wall time (s) | 89.1 | 91.2 | 93.2 |
| CPU time, user and system (s) | 111.0 | 113.7 | 116.3 |
| peak memory of one process (MiB) | 398 | 399 | 401 |

Within these runs `signoff run signoff/sc_integrator_sky130.toml` took 86 to 88 s, of which the two planted faults took about 52 s. The median CPU time is 1.9 core-minutes, against the CI budget of 90 core-minutes (design review DR9). Only the SKY130 bootstrapped switch is built so far, so the figure will grow with every cell, bench and fault.
