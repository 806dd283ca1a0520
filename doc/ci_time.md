# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

Two runs of `rm -rf build && bash .ci/run` in a clean clone of commit 70ad1f6, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. Both ended with exit status 0, LOCK PASS and SIGNOFF OPEN.

| figure | least | median | greatest |
|---|---|---|---|
| wall time (s) | 168.0 | 185.5 | 203.0 |
| CPU time, user and system (s) | 210.5 | 237.6 | 264.7 |
| peak memory of one process (MiB) | 390 | 391 | 393 |

Within these runs `signoff run signoff/sc_integrator_sky130.toml` took 159 and 191 s, of which the spec rows took 64 to 79 s and the two planted faults 94 to 110 s. The median CPU time is 4.0 core-minutes, against the CI budget of 90 core-minutes (design review DR9).

The same host ran one clean clone of commit 5f2ab55, the switch before the turn-off change, in 165 s of wall time and 210 s of CPU time. Commit 884df49 differs from it only in a Makefile comment and this note, and two runs of it on an earlier host had a median of 91 s. The rise comes from the host, not from the change. Only the SKY130 bootstrapped switch is built so far, so the figure will grow with every cell, bench and fault.
