# CI time

CI must end within 60 minutes on a machine of two cores. We measure the whole `.ci/run` on a clean clone, pinned to two cores, and record the figures here as a measurement. No test is timed.

## Measurement

One run of `bash .ci/run` in a clean clone of commit 0eb18dc, after the vss lane between the stage's vinp and ibias lanes and the −FS settle benches of the crossings, which `make` writes but CI does not run. It was timed as a whole process and placed beside the shared folder so that signoff compared the lock. It was pinned to cores 0 and 1 by CPU affinity and ran with an empty HOME, on a machine of 8 cores (Intel Xeon at 2.60 GHz, 24 GiB). It ended with exit status 0 and SIGNOFF OPEN, with hand and stress_thd the open spec items and the faults 7 of 7 caught. The unit tests closed with 563 passed and 4 failed, the four listed misses. By the report's own times, the spec item took 1365 s and the faults 118 s.

| figure | value |
|---|---|
| wall time (s) | 1556.2 |
| CPU time, user and system (s) | 3014.0 |
| peak memory of one process (MiB) | 720.9 |

The wall time is 25.9 minutes against 60, and the CPU time is 50.2 core-minutes against the CI budget of 90 (design review DR9). Only one run was made, so no spread is given. The SG13G2 kit is not built yet.

## Measurement of commit 4f12e10

One run of `bash .ci/run` in a clean clone of commit 4f12e10, after the CMFB's transmission gates to ctl and the op-amp's o1 pull-down in power-down, with the startup bench's restart run. It was timed as a whole process and placed beside the shared folder so that signoff compared the lock. It was pinned to cores 0 and 1 by CPU affinity and ran with an empty HOME, on a machine of 8 cores (Intel Xeon at 2.60 GHz, 24 GiB). It ended with exit status 0. Its output was not kept, so the verdict comes from signoff's report of the same run: OPEN, with the faults 7 of 7 caught. The unit tests closed with 559 passed and 4 failed, the four listed misses. By the report's own times, the spec item took 1494 s and the faults 138 s.

| figure | value |
|---|---|
| wall time (s) | 1672.1 |
| CPU time, user and system (s) | 3269.9 |
| peak memory of one process (MiB) | 719.5 |

The wall time is 27.9 minutes against 60, and the CPU time is 54.5 core-minutes against the CI budget of 90 (design review DR9). This is half the time of the measurement of commit 58753f6 below, although the benches have grown since. That measurement was made on the machine of an earlier session, so the two runs compare machines as much as commits. Only one run was made, so no spread is given. The SG13G2 kit is not built yet.

## Measurement of commit 58753f6

One run of `bash .ci/run` in a clean clone of commit 58753f6, after the CMFB's clock gate, the startup bench's run from power-down, the hold row, the nulling device's tracking bias and the loop bench, timed as a whole process, placed beside the shared folder so that signoff compared the lock, pinned to cores 0 and 1 by CPU affinity, with an empty HOME. It ended with exit status 0 and SIGNOFF OPEN, and the unit tests closed with 543 passed and 4 failed, the four listed misses. `signoff run signoff/sc_integrator_sky130.toml` took 3138 s, spec 2810 s and the faults 326 s.

| figure | value |
|---|---|
| wall time (s) | 3245.5 |
| CPU time, user and system (s) | 6304.2 |
| peak memory of one process (MiB) | 662 |

The wall time is 54.1 minutes against 60, and the CPU time 105.1 core-minutes, over the CI budget of 90 core-minutes (design review DR9). The extracted startup bench took 473 s at tt, 465 s at ss_hot and 624 s at ff_cold, the hand bench about 470 s. Only one run was made, so no spread is given. The SG13G2 kit is not built yet.

The run of commit bd213b2 below took 2348.8 s and 75.7 core-minutes the same way, with the startup bench at 279 to 322 s a corner. On the machine of this measurement one extracted startup run at tt, alone on one pinned core (`signoff sim`, extraction included), took 440.9 s at commit 3a4cbff and 600.2 s at commit 852bba8, of which 488 s for the first transient and 96 s for the run from power-down. The same bench of commit 3a4cbff is thus about 1.4 times slower here than in the measurement of bd213b2, and this work adds about a third to it: an eighth from the resized op-amp and the rest from the run from power-down.

## Earlier measurement after the start-up work

One run of `rm -rf build && bash .ci/run` in a clean clone of commit bd213b2, after the start-up work, measured the same way. It ended with exit status 0 and SIGNOFF OPEN, and the unit tests closed with 513 passed and 3 failed, the three listed misses. `signoff run signoff/sc_integrator_sky130.toml` took 2271 s, spec 2014 s and the faults 255 s.

| figure | value |
|---|---|
| wall time (s) | 2348.8 |
| CPU time, user and system (s) | 4540.7 |
| peak memory of one process (MiB) | 572 |

The CPU time was 75.7 core-minutes and the wall time 39.1 minutes. The start-up work added the startup bench at three corners, 279 to 322 s each of one core with 20 periods a run, the hand bench at tt, 281 s, and openloop runs that now all finish. With 40 periods a run the 8-core signoff run of commit a2a2697 took 120 core-minutes of user time; that was not run on two cores, and we estimated it too close to the hour.

## Measurement of the stage

One run of commit 9eee6c3, with the stage as finally sized in its own issue, measured the same way, took 1424.5 s of wall time and 2721.7 s of CPU time (45.4 core-minutes), and ended with exit status 1, because the lock check refused a row of signoff/pending that is not on the locked list; the row was taken out, and the clean-clone run of that issue's final commit on all cores passed. A run of the intermediate sizing, commit 0535617, took 1670.7 s and 53.6 core-minutes the same way, with exit status 0.

## Earlier measurement

Two runs of commit 6cd4b90, before the stage, measured the same way: median wall time 635.2 s (572.4 to 697.9), CPU time 1193.8 s (1081.5 to 1306.1), 19.9 core-minutes; signoff took 670 and 556 s.
