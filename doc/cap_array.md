# Capacitor array

The capacitor array holds the sampling and integrating capacitors of both halves of the stage and sets its coefficient a1 = Cs/Ci = 0.8587 (A Study on Single-bit Feedback Multi-bit Sigma Delta A/D converter for improving nonlinearity, table 1). Cs and Ci are built from one square MIM unit, 67 units for each Cs and 78 for each Ci, placed on one grid in a common-centroid pattern inside a ring of dummy units. The ratio then depends on the unit count, and a gradient across the array or a uniform shift of the unit capacitance leaves it alone.

The cell is `cap_array`. size/caps.tcl sizes the unit and writes the pattern into the sizes, size/netlist.tcl writes one MIM instance a unit from that pattern, and layout/leaf/sky130/unit_cap.tcl and layout/tile.tcl draw it.

| port | connects to | function |
|---|---|---|
| sump, sumn | op-amp inputs | summing nodes, the top plates of the half's Cs and Ci |
| csp, csn | S1 output and S3 | bottom plates of Cs |
| outp, outn | stage outputs | bottom plates of Ci |
| vss | ground | both plates of every dummy |

## Sizing

Cs comes from the in-band kT/C noise at the hot end of the temperature range, times the specification's floor of seven (the 3.5 pF for 0.5 pF of the single-bit-feedback paper, section 2.3): 7 · 4kT/(OSR · (25 uV)²) at 85 C is 3461 fF. The integer ratio is the smallest Ns + Ni whose Ns/Ni lies within 0.05 % of a1. The search finds 67/78 = 0.858974, 0.032 % above a1, and stops with the best pair it found when none lies within the tolerance below 400 units. Only one pair of the smallest total can lie within the tolerance, because between two fractions of one total there is always one of a smaller total.

The unit is Cs/Ns = 51.7 fF, drawn square on a 0.01 um grid from the kit's MIM area and edge terms at tt, which gives a side of 4.94 um and 51.8 fF. The pitch is the side plus the gaps that the wiring needs (2.21 um across a column, 1.60 um across a row), and the grid is the smallest array, with its ring and edge strips, whose sides stay within a ratio of 2. The size report gives:

| figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| unit capacitor (fF) | 59.95 | 51.82 | 44.41 |
| Cs (fF) | 4016.8 | 3471.7 | 2975.5 |
| Ci (fF) | 4676.2 | 4041.7 | 3464.1 |
| Cs/Ci | 0.858974 | 0.858974 | 0.858974 |
| sigma of Cs/Ci, 2.8 % um (%) | 0.090 | 0.092 | 0.093 |
| sigma of Cs/Ci, 0.47 % um (%) | 0.015 | 0.015 | 0.016 |

SKY130 ships two model libraries that disagree on the MIM's mismatch. The ngspice library gives a unit sigma of 2.8 % times um over the square root of its area, and the combined library, which signoff simulates, 0.47 % (its sw_mm_cmim). The plan's ratio budget (design review, case DR11) was written with the first. size/caps.tcl checks the larger against the 0.3 % mismatch share: 3 sigma is 0.275 %.

## Pattern

The grid inside the ring is 13 rows by 23 columns, both odd, so every cell has a mirror cell through the centre. Each mirrored pair takes one group, so every group is symmetric about the centre. A group of odd size cannot be made of pairs alone, so Cs of each half takes three pairs split into the triples (1, 0), (−1, 1), (0, −1) and their negatives, whose sums are zero. Cs of the p half takes one triple and Cs of the n half the other. The centre cell and four more pairs are dummies, the 9 spare cells of the grid. The pairs are dealt to the groups in a smooth weighted round robin along a serpentine over half the grid, which spreads every group over the array, and the centroid of each of the four groups lies exactly at the centre. The size report prints the pattern, and tests/caps.test checks the centroids, also for grids of other sizes.

## Layout

Every unit cell holds the same wiring. The MIM sits on a metal3 bottom plate that overhangs it by 0.2 um, with a via3 array under a metal4 top plate. Five metal2 tracks run under each row (csp, outp, vss, outn, csn from the bottom up), and each unit reaches its own track through a metal3 tab on the right of its plate and a via2. Two metal4 tracks run up each column gap, the p summing node on the left and the n one on the right, so a p unit's top plate reaches the track on its right and an n unit's the track on its left without crossing another track. Every unit thus sees a summing-node track of each half beside it, and the coupling of its bottom plate to its own summing node is the same for every unit and scales with the unit count.

The ring of dummy units is drawn from the same cell as the active units, with the top plate joined to the bottom plate by a via3 on the tab and the tab on the vss track. The metal2 tracks end on metal3 spines outside the ring, those of the p half on the left and of the n half on the right, vss on both sides. The summing-node tracks end on metal4 buses, p above the array and n below, each track running only to its own bus.

Two rules set the gaps. A capm must keep 1.34 um from metal3 that is not its own plate, which sets the tab and the spines, and metal4 wider than 3 um (the top plates) keeps 0.4 um from other metal4, which sets the column gap. The cell is 185.35 x 100.90 um, 18,702 um², as size/caps.tcl predicts.

## Results

The caps bench (benches/caps.sp) holds both summing nodes at vcmx through sources whose current is read, drives one bottom plate at a time with 1 V at 1 MHz and takes each capacitance from the current into its summing node. Capacitance from any plate to ground does not enter. It prints ratio once for each half, and both are judged.

The bench is a single AC point and has no time step, so the check of design review DR13 takes the form of the frequency: the extracted deck of seed 1 at tt gave 0.859179 and 0.859233 at 100 kHz, 1 MHz and 10 MHz alike (ngspice outside signoff, commit 4e4fcae).

The nominal figures come from `signoff sim signoff/sc_integrator_sky130.toml caps --corner tt,ss_hot,ff_cold --samples 0` and the same at tt with `--schematic`, at commit 8c32c1d. The pattern and layout are unchanged to commit 4e4fcae.

| figure | schematic, tt | extracted, tt | extracted, ss_hot | extracted, ff_cold |
|---|---|---|---|---|
| Cs/Ci, p half | 0.85897 | 0.85917 | 0.85914 | 0.85920 |
| Cs/Ci, n half | 0.85897 | 0.85929 | 0.85925 | 0.85935 |
| Cs, p half (fF) | 3471.7 | 3640.1 | 4185.2 | 3144.0 |
| Ci, p half (fF) | 4041.7 | 4236.8 | 4871.4 | 3659.2 |
| Cs, n half (fF) | 3471.7 | 3646.4 | 4191.5 | 3150.2 |
| Ci, n half (fF) | 4041.7 | 4243.5 | 4878.0 | 3665.9 |

The schematic reproduces the hand figures. The extraction adds 2.51 fF to each Cs unit and 2.50 fF to each Ci unit, 4.8 % of the unit, so Cs/Ci moves by +0.023 % in the p half and +0.037 % in the n half, inside the 0.1 % that the ratio budget gives the layout. Magic reports most of that as coupling from the top plate to its own bottom plate, which the MIM model already holds in part, so the absolute Cs and Ci after extraction are likely high. They enter the stage's settling and noise, not the ratio.

The ratio_mc row was judged by `signoff run signoff/sc_integrator_sky130.toml` at commit 4e4fcae on the extracted array, 30 fixed seeds at tt, 60 figures: from 0.858963 to 0.859542, mean 0.859259 (0.859222 in the p half, 0.859296 in the n half) and sigma 0.000118, every one within 0.854407 to 0.862993. The worst seed lies 0.098 % from a1.

Because the signoff models carry the smaller mismatch, the same 30 seeds were run once with the ngspice library (`.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm` in place of signoff's model includes, on the extracted netlist and deck of that run, ngspice outside signoff). The ratio lay between 0.857592 and 0.860905, with a sigma of 0.00076 (0.089 %, against 0.092 % by hand) and the worst seed 0.26 % from a1, still within the window.

The planted fault ci_unit_missing turns one Ci unit of the p half into a dummy in the written pattern, after the sizing's own checks. Cs/Ci of that half becomes 67/77 = 0.870, and ratio_mc fails at every seed. dummy_ring_deleted leaves the ring out of the tile, and the ring check fails with 'dummy ring' at the 66 active units on the array's edge.

At the corner crossings the array's figures follow its capacitor corner alone (doc/crossings.md).

## The ring check

checks/rings.py reads the GDS of each built cell with KLayout's Python module and runs `make rings` (part of `make test`). For cap_array it traces the nets of both plates of every MIM, treats a unit whose plates are on one net as a dummy, takes the grid pitch from the unit centres, and fails when an active unit has no unit one pitch away on any side. For boot_switch and opamp it fails when a transistor gate does not lie inside a hole of a merged tap shape, which is a closed tap ring. Its layer table covers SKY130 and SG13G2. tests/rings_test.py builds its layouts in code and covers a missing dummy, an array without dummies, a ring with a 0.005 um gap, both orders of two faults, and a missing GDS, a missing cell and an unknown kit.

Both boot_switch and opamp pass on the tap ring at the cell edge. In boot_switch only the four isolated-well devices have a ring of their own, and its two MIM capacitors lie outside every ring, which the check does not cover.
