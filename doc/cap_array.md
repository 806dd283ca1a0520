# Capacitor array

The capacitor array holds the sampling and integrating capacitors of both halves of the stage and sets its coefficient a1 = Cs/Ci = 0.8587 (A Study on Single-bit Feedback Multi-bit Sigma Delta A/D converter for improving nonlinearity, table 1). Cs and Ci are built from one square MIM unit, 67 units for each Cs and 78 for each Ci, placed on one grid in a common-centroid pattern inside a ring of dummy units. The ratio then depends on the unit count, and a gradient across the array or a uniform shift of the unit capacitance leaves it alone.

The top plates of Ci sit on the summing nodes. The top plates of Cs have nets of their own, because S2 holds them at vcmx during p1 and S4 joins them to the summing node during p2.

The cell is `cap_array`. size/caps.tcl sizes the unit and writes the pattern into the sizes, size/netlist.tcl writes one MIM instance a unit from that pattern, and layout/leaf/sky130/unit_cap.tcl and layout/tile.tcl draw it. The ports are listed in the order of the subcircuit. The MIM's top plate is the capm and metal4 side.

| port | connects to | function | pin (metal, um in the cell) |
|---|---|---|---|
| sump | op-amp input | top plates of Ci, p half | metal4 bus, x 6.60 to 178.60, y 98.50 to 99.50 |
| sumn | op-amp input | top plates of Ci, n half | metal4 bus, x 0.15 to 172.15, y −1.40 to −0.40 |
| topp | S2 and S4 | top plates of Cs, p half | metal5 bus, x −3.30 to −1.60, y −0.80 to 92.36 |
| topn | S2 and S4 | top plates of Cs, n half | metal5 bus, x 180.35 to 182.05, y 5.74 to 98.90 |
| csp | S1 output and S3 | bottom plates of Cs, p half | metal3 spine, x −1.30 to −0.70, y 0 to 98.10 |
| csn | S1 output and S3 | bottom plates of Cs, n half | metal3 spine, x 179.45 to 180.05, y 0 to 98.10 |
| outp | stage output | bottom plates of Ci, p half | metal3 spine, x −2.30 to −1.70, y 0 to 98.10 |
| outn | stage output | bottom plates of Ci, n half | metal3 spine, x 180.45 to 181.05, y 0 to 98.10 |
| vss | ground | both plates of every dummy | metal3 spines, x −3.30 to −2.70 and 181.45 to 182.05, y 0 to 98.10 |

The grid of unit cells starts at the origin, so the cell spans x −3.30 to 182.05 and y −1.40 to 99.50 (the LEF's ORIGIN is 3.30 1.40). The topp bus lies over the outp and vss spines and the topn bus over the outn and vss spines, and both are open to metal5 from outside the cell.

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

Every unit cell holds the same tracks, plate, tab, via4 sites and strips, and the stubs differ only as described below. The MIM sits on a metal3 bottom plate that overhangs it by 0.2 um, with a via3 array under a metal4 top plate. Nine metal2 tracks of the minimum width, 0.14 um, run under each row, centred on the row's centre line: vss, csp, vss, outp, vss, outn, vss, csn, vss from the p side. Their centres are 0.50 um apart round each Cs track and 0.70 um apart round each Ci track, so the outer vss tracks lie 2.40 um from the centre line. Each unit reaches its own track through a metal3 tab on the right of its plate and a via2 on a metal2 pad of 0.28 by 0.46 um. A dummy's tab takes the middle vss track.

Two metal4 tracks run up each column gap, the p summing node on the left and the n one on the right. A Ci unit of the p half reaches the track on its right through a metal4 stub, and a Ci unit of the n half the track on its left. A Cs unit of the p half has the same stub, stopped 0.4 um short of the track. The n stub only bridges the 0.4 um between the track and the plate, so a Cs unit of the n half has none. Each stub runs midway between the two bottom-plate tracks of its half, over the vss track between them, so it lies as near the Cs track and tab as the Ci ones.

Every other row is placed upside down, so each row boundary faces the same half in both rows. A metal5 strip runs along every boundary, topp on the even ones (counting from the bottom of the grid) and topn on the odd ones, 1.6 um wide and widened to 1.6 by 3.2 um over the via4 sites. Each unit has a via4 site of each half on its centre line, a 1.18 um square of metal4 that joins its top plate and reaches 0.5 um past the capm into the row gap. The facing sites of two rows keep 0.6 um apart (metal4 wider than 3 um needs 0.4 um), and the strip overlaps a via4 by 0.12 um or more, 0.31 um round its cut. A Cs unit has a via4 in the site of its half, and every other site is bare metal4. Magic has no stacked type of via4 on the MIM contact, so the via3 array stops short of both sites in every unit.

The outer vss tracks face the strips. Magic's extraction gives most of a strip's fringe to the nearest track on either side, whichever net it carries. In a trial array nine units wide, the nearest tracks took 0.3 fF from a strip and the next ones 0.05 fF. With csp and csn outermost, Cs/Ci of the full array came out about 0.2 % high in both halves.

A vss track also lies between every pair of bottom-plate tracks. At the start of p2 csp and csn jump from the input to vcm, while outp and outn are the op-amp's outputs. With csp next to outp (and csn next to outn), the array coupled the two by 373 fF in each half, which kicked the output at every integration and loaded it. The settle bench's error at the fall of p2 was then 0.43 % at tt, against a limit of 0.1 %. Behind the shields a Cs track couples to a Ci track only through the bottom plates above it, by 61 fF in the p half, about as much as it couples to the other half's Ci track. The capacitance that outp had to csp now goes to the shields, where it still loads the output. In a trial with 0.28 um tracks at an even pitch of 0.42 um, the output kept its load and the error stayed near 0.2 % (the stage's extracted netlist with the array's part exchanged, in ngspice outside signoff). The tracks are therefore of the minimum width, and the Ci tracks take the wider steps. The Cs tracks, which the switches drive, still carry less than before (970 fF in all, against 1,179 fF).

The ring of dummy units is drawn from the same cell as the active units, with the top plate joined to the bottom plate by a via3 on the tab. The metal2 tracks end on metal3 spines outside the ring, those of the p half on the left and of the n half on the right, vss on both sides. The summing-node tracks end on metal4 buses, p above the array and n below, each track running only to its own bus. The topp strips end on a metal5 bus over the left spines and the topn strips on one over the right spines, each 1.6 um from the other half's strips, which end at the grid. The first and last strips overhang the grid by 0.8 um, over the edges of the summing-node buses.

Three rules set the gaps. A capm must keep 1.34 um from metal3 that is not its own plate, which sets the tab and the spines. Metal4 wider than 3 um (the top plates) keeps 0.4 um from other metal4, which sets the column gap and the reach of the via4 sites. Metal5 must be 1.6 um wide and 1.6 um apart. Two such strips over every row would cover most of its 6.54 um and run beside each other for the array's whole width, and a trial of that layout coupled the halves by 1,120 fF. One strip on each row boundary leaves 4.94 um between the strips of the two halves. The cell is 185.35 x 100.90 um, 18,702 um², as size/caps.tcl predicts.

## Results

The caps bench (benches/caps.sp) holds the summing nodes and the Cs top plates at vcmx through sources whose current is read, drives one bottom plate at a time with 1 V at 1 MHz and takes each capacitance from the current into both nodes of its half, since S4 joins them while the charge moves. Capacitance from any plate to ground does not enter. It prints ratio once for each half, and both are judged.

The nominal figures come from `signoff sim signoff/sc_integrator_sky130.toml caps --samples 0` with `--corner tt`, `--corner ss_hot` and `--corner ff_cold` on the extracted array, and at tt with `--schematic`.

| figure | schematic, tt | extracted, tt | extracted, ss_hot | extracted, ff_cold |
|---|---|---|---|---|
| Cs/Ci, p half | 0.85897 | 0.85912 | 0.85910 | 0.85914 |
| Cs/Ci, n half | 0.85897 | 0.85861 | 0.85866 | 0.85855 |
| Cs, p half (fF) | 3471.7 | 3655.7 | 4200.7 | 3159.5 |
| Ci, p half (fF) | 4041.7 | 4255.1 | 4889.7 | 3677.5 |
| Cs, n half (fF) | 3471.7 | 3660.2 | 4205.3 | 3164.1 |
| Ci, n half (fF) | 4041.7 | 4262.9 | 4897.5 | 3685.3 |

The schematic reproduces the hand figures. At tt the extraction adds 2.75 fF to each Cs unit and 2.74 fF to each Ci unit of the p half, and 2.81 and 2.84 fF in the n half, 5.3 to 5.5 % of the unit. Cs/Ci moves by +0.017 % in the p half and −0.042 % in the n half, inside the 0.1 % that the ratio budget gives the layout. The n half has no Cs stub to match its Ci stub, the likely cause of its shift. Magic reports most of the added capacitance as coupling from the top plate and the strips to the bottom plate, which the MIM model already holds in part, so the absolute Cs and Ci after extraction are likely high. They enter the stage's settling and noise, not the ratio.

The extracted netlist has no wiring resistance, so the bench has no time constant to resolve. Its deck from the tt run, with 1 MHz replaced by 100 kHz and by 10 MHz (ngspice outside signoff), gave 0.859118 and 0.858614 at all three frequencies. The check of design review DR13 thus takes the form of the frequency.

The strips add coupling between the two halves. During p2 each summing node carries its Cs top plates, and the coupling between the halves loads each node twice over for a differential signal. The table gives the coupling between top-plate nets from `signoff extract signoff/sc_integrator_sky130.toml cap_array` (build/extracted/cap_array.spice).

| nets | fF |
|---|---|
| sump to sumn | 325.4 |
| topp to topn | 177.8 |
| sump to topn | 132.5 |
| sumn to topp | 144.4 |
| sump and topp to vss and substrate | 214.1 |
| sumn and topn to vss and substrate | 229.5 |

The halves thus couple by 780 fF during p2, against 386 fF (sump to sumn) when both plates of every unit sat on the summing nodes. The rise comes from the strips, which run beside the top plates of both halves and cross every summing-node track. The op-amp's sizing assumes 0.3 pF on each summing node (summing_cap in size/opamp.tcl).

The bottom-plate nets of the same extraction are given below, with the figures of the earlier order (vss, csp, outp, vss, outn, csn, vss at a pitch of 0.54 um, 0.40 um wide). The load on outp counts every net but sump and topp, whose coupling to outp lies across Ci.

| nets | earlier order (fF) | shielded (fF) |
|---|---|---|
| csp to outp | 372.7 | 61.3 |
| csn to outn | 375.3 | 63.8 |
| csp to outn | 62.3 | 58.8 |
| outp to vss and substrate | 496.7 | 534.9 |
| load on outp | 999.6 | 724.5 |
| csp, all nets | 1,178.9 | 970.3 |

In the stage, `signoff sim signoff/sc_integrator_sky130.toml settle` with `--corner tt`, `--corner ss_hot` and `--corner ff_cold` gave an error at the fall of p2 of 0.077 %, 0.023 % and 0.066 %, where the stage as it stood before with the earlier order gave 0.43 %, 0.36 % and 0.15 %. The stage did not yet join the array's vss pins to its own vss in those runs, so the shields floated. With that net joined to vss in the tt deck's netlist (ngspice outside signoff), the error was 0.063 %.

The ratio_mc row, 30 fixed seeds at tt on the extracted array, was run with `signoff sim signoff/sc_integrator_sky130.toml caps --corner tt`. Its 60 figures run from 0.858441 to 0.859489, mean 0.858893 (0.859172 in the p half, 0.858614 in the n half), with a sigma of 0.000118 and 0.000107 within each half, every one within 0.854407 to 0.862993. The worst seed lies 0.092 % from a1.

Because the signoff models carry the smaller mismatch, the same 30 seeds were run once with the ngspice library on the array before the Cs top plates were split off (`.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm` in place of signoff's model includes, on the extracted netlist and deck of the full signoff run at commit 4e4fcae, ngspice outside signoff). The units were the same. The ratio lay between 0.857592 and 0.860905, with a sigma of 0.00076 (0.089 %, against 0.092 % by hand) and the worst seed 0.26 % from a1, still within the window.

The planted fault ci_unit_missing turns one Ci unit of the p half into a dummy in the written pattern, after the sizing's own checks. Cs/Ci of that half becomes 67/77 = 0.870, and ratio_mc fails at every seed. dummy_ring_deleted leaves the ring out of the tile, and the ring check fails with 'dummy ring' at the 66 active units on the array's edge.

At the corner crossings the array's figures follow its capacitor corner alone (doc/crossings.md).

## The ring check

checks/rings.py reads the GDS of each built cell with KLayout's Python module and runs `make rings` (part of `make test`). For cap_array it traces the nets of both plates of every MIM through metal2 to metal5, treats a unit whose plates are on one net as a dummy, takes the grid pitch from the unit centres, and fails when an active unit has no unit one pitch away on any side. For boot_switch and opamp it fails when a transistor gate does not lie inside a hole of a merged tap shape, which is a closed tap ring. Its layer table covers SKY130 and SG13G2. tests/rings_test.py builds its layouts in code and covers a missing dummy, an array without dummies, a ring with a 0.005 um gap, both orders of two faults, and a missing GDS, a missing cell and an unknown kit.

Both boot_switch and opamp pass on the tap ring at the cell edge. In boot_switch only the four isolated-well devices have a ring of their own, and its two MIM capacitors lie outside every ring, which the check does not cover.
