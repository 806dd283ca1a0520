# Corner crossings

The locked corners are tt, ss_hot (ss, 1.62 V, 85 C, capacitors high) and ff_cold (ff, 1.98 V, −40 C, capacitors low). The specification's ranges also allow the crossings below, so the shortest bench of each block is run once at each of them, outside CI, on the extracted netlist and on the schematic netlist. signoff/crossings_sky130.toml names them, and `signoff sim signoff/crossings_sky130.toml BENCH` runs one bench at all of them (with `--schematic` for the schematic netlist).

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | −40 | nominal |
| ff_hot_low | ff | 1.62 | 85 | nominal |
| ss_caps_low | ss | 1.62 | 85 | low |
| ss_cold_caps_high | ss | 1.62 | −40 | high |
| ff_caps_high | ff | 1.98 | −40 | high |

The schematic netlist is a crossing of its own, transistors against no routing at all. It is the case in which the switch first failed, and it is kept as a row below.

## Bootstrapped switch

The ron bench on boot_switch, from `signoff sim signoff/crossings_sky130.toml ron` and the same command with `--schematic`, on a clean tree of commit 0851db2 after `make`, with the sizes of the switch note (Bootstrapped sampling switch, "Sizing"). Every figure meets its row.

The tables were first made at commit 70ad1f6. The boot_switch netlist, its GDS and the ron deck that `make` writes at 0851db2 are byte for byte those of 70ad1f6, and every figure below is the one printed then.

Extracted netlist:

| crossing | worst Ron (ohm) | Ron spread (%) | largest \|Vgs\| or \|Vgd\| over VDD | well_forward_v (V) | off_charge_pc (pC) |
|---|---|---|---|---|---|
| tt, for reference | 96.6 | 4.81 | 1.047 | 0.39 | 0.270 |
| ss_cold | 98.9 | 6.54 | 1.069 | 0.36 | 0.219 |
| ff_hot_low | 114.8 | 5.82 | 1.037 | 0.35 | 0.234 |
| ss_caps_low | 147.8 | 6.84 | 1.048 | 0.42 | 0.236 |
| ss_cold_caps_high | 97.0 | 5.67 | 1.069 | 0.33 | 0.221 |
| ff_caps_high | 63.1 | 3.35 | 1.043 | 0.35 | 0.310 |
| limit | 200 | 15 | 1.1 | | |

Schematic netlist:

| crossing | worst Ron (ohm) | Ron spread (%) | largest \|Vgs\| or \|Vgd\| over VDD | well_forward_v (V) | off_charge_pc (pC) |
|---|---|---|---|---|---|
| tt, for reference | 88.5 | 0.74 | 1.039 | 0.20 | 0.140 |
| ss_cold | 87.9 | 0.97 | 1.067 | 0.14 | 0.092 |
| ff_hot_low | 104.0 | 1.17 | 1.033 | 0.19 | 0.127 |
| ss_caps_low | 130.6 | 1.02 | 1.043 | 0.26 | 0.146 |
| ss_cold_caps_high | 87.5 | 0.85 | 1.068 | 0.13 | 0.089 |
| ff_caps_high | 59.4 | 0.53 | 1.036 | 0.15 | 0.137 |
| limit | 200 | 15 | 1.1 | | |

The slow, cold crossings give the highest stress, 1.069 VDD extracted and 1.068 on the schematic, on the turn-on edge at vin = 0, with a margin of 3 % to the limit. The highest Ron is at ss_caps_low, 147.8 ohm extracted against 200.

### Routing against transistors

The first cell (commit 5f2ab55) met every row on its extracted netlist but not on its schematic netlist, whose stress on the turn-off edge at vin = VDD is in the table below. The schematic figures of 5f2ab55 come from the same commands on its own tree, and those at ss_cold_caps_high were run with the crossing file of 70ad1f6. The circuit was mended (doc/boot_switch.md, "Turn-off order"), and in CI size.tcl now judges every stress rule of the switch with the routing of each node at its worse end, none or the extracted estimate.

| corner or crossing | schematic, 5f2ab55 | schematic, 70ad1f6 | extracted, 70ad1f6 |
|---|---|---|---|
| tt | 1.115 | 1.039 | 1.047 |
| ss_hot | 1.042 | 1.043 | 1.049 |
| ff_cold | 1.213 | 1.036 | 1.043 |
| ss_cold | 1.151 | 1.067 | 1.069 |
| ff_hot_low | 1.150 | 1.033 | 1.037 |
| ss_caps_low | 1.042 | 1.043 | 1.048 |
| ss_cold_caps_high | 1.215 | 1.068 | 1.069 |
| ff_caps_high | 1.347 | 1.036 | 1.043 |
| limit | 1.1 | 1.1 | 1.1 |

At 0851db2 tt and the five crossings gave the same stress as at 70ad1f6 on both views. ss_hot and ff_cold are not in the crossings file and were not run again.

## Op-amp

The openloop bench on opamp, from `signoff sim signoff/crossings_sky130.toml openloop` and the same command with `--schematic`, on a clean clone of commit bd213b2 after `make`, with the op-amp as revised in the start-up work (doc/opamp.md). The gain row holds everywhere, and no device sees more than 1.015 VDD.

| crossing | gain, schematic (dB) | gain, extracted (dB) | output common mode − vcm, schematic (mV) | extracted (mV) | ibias pin, extracted (V) | vdd and ibias current, extracted (uA) |
|---|---|---|---|---|---|---|
| tt, for reference | 108.7 | 80.6 | +27 | +34 | 0.86 | 176.3 |
| ss_cold | 106.3 | 88.5 | +156 | +184 | 1.01 | 180.1 |
| ff_hot_low | 106.8 | 82.6 | +12 | +17 | 0.75 | 168.1 |
| ss_caps_low | 103.7 | 86.7 | +39 | +57 | 0.82 | 176.2 |
| ss_cold_caps_high | 101.6 | 88.4 | +158 | +184 | 1.01 | 180.1 |
| ff_caps_high | 111.2 | 77.3 | +18 | +23 | 0.93 | 175.3 |
| limit | 60 | 60 | | | | |

The extracted gain is 20 to 34 dB under the schematic's, where the op-amp's of commit 6c7adab lost at most 15 dB. The extracted deck's input moves by 12 to 54 uV between the set-points against 1 to 3 uV on the schematic. The hand bench's DC operating points of the extracted stage give 109 dB at tt (doc/stage.md, "Hand bench"), so the clocked deck's figure carries something that the DC figure does not, likely the clock edges coupled into the first stage; it was not traced. At the slow cold crossings the output common mode sits 0.18 V over vcm, the refresh that does not settle there (design review, case SU19).

The same table on the tree of commit 6c7adab, with the op-amp before the stage's resize:

| crossing | gain, schematic (dB) | gain, extracted (dB) | output common mode − vcm, schematic (mV) | extracted (mV) | ibias pin (V) | vdd and ibias current, extracted (uA) |
|---|---|---|---|---|---|---|
| tt, for reference | 111.3 | 111.3 | −6 | +32 | 0.87 | 129.3 |
| ss_cold | 113.9 | 105.6 | +20 | +66 | 1.03 | 129.1 |
| ff_hot_low | 108.2 | 108.6 | −16 | +13 | 0.75 | 125.0 |
| ss_caps_low | 105.9 | 106.0 | +3 | +46 | 0.82 | 129.2 |
| ss_cold_caps_high | 120.4 | 105.4 | +20 | +63 | 1.03 | 129.1 |
| ff_caps_high | 113.8 | 113.2 | −15 | +19 | 0.95 | 128.2 |

The first run of the op-amp at the crossings (the tree of commit 0c04dd0) failed at ss_cold and ss_cold_caps_high. The transfer was not monotonic, the halves of the swing gave gains of opposite sign at ss_cold_caps_high, and 1.09 to 1.10 VDD lay across the NMOS that then let ibias into the bias diode, because that device could no longer pass ibias and the bench's source drove the pin to 3.25 V. bias_in is now a PMOS (design review, case O10), and both crossings stay in signoff/crossings_sky130.toml for this bench.

### Start from an all-off state

The deadstart bench on opamp (doc/opamp.md, "The deadstart bench"), from `signoff sim signoff/crossings_sky130.toml deadstart` and the same command with `--schematic`, at commit d9249f3. Each figure is the worse of the two starts, the all-zero guess and the supply ramp. Every branch conducts at the end of both starts everywhere, and the operating point of the all-zero guess has both second stages off everywhere.

| crossing | tail, extracted (uA) | each second stage, extracted (uA) | vdd and ibias current, extracted (uA) | branch_error_pct, extracted | branch_error_pct, schematic | biased after, guess (us) |
|---|---|---|---|---|---|---|
| hand | 11.23 | 41.76 | 133.31 | | | |
| tt, for reference | 11.30 | 38.83 | 129.22 | 7.00 | 6.93 | 1.56 |
| ss_cold | 10.27 | 36.45 | 129.29 | 12.70 | 12.31 | 1.95 |
| ff_hot_low | 11.18 | 38.66 | 125.02 | 7.42 | 7.36 | 1.56 |
| ss_caps_low | 11.10 | 38.29 | 129.12 | 8.31 | 8.22 | 1.95 |
| ss_cold_caps_high | 10.26 | 36.55 | 129.36 | 12.48 | 12.48 | 1.95 |
| ff_caps_high | 11.46 | 39.15 | 128.18 | 6.26 | 6.20 | 1.56 |
| limit | | | | 10 | 10 | |

Both slow, cold crossings miss our own deadstart row, by up to 2.7 points. The op-amp is not dead there. Its vdd and ibias current is 3 % under the size report, within the 3 to 6 % of the other corners and crossings, and the openloop bench, which starts from a preset, drew 129.14 uA at ss_cold on the extracted netlist at the same commit. The second stages carry 12 % less than the size report, because at −40 C the PMOS mirrors' drain voltages lie far from their diodes' (doc/opamp.md). The miss is listed in signoff/pending. The largest |Vgs| or |Vgd| is 1.027 VDD.

The stage issue resized the op-amp (doc/opamp.md). `signoff sim signoff/crossings_sky130.toml deadstart --corner ss_cold` and `--corner ss_cold_caps_high` at commit 10be2c7, extracted, give 15.49 % at ss_cold and 14.97 % at ss_cold_caps_high, with every branch conducting at the end of both starts (second stages 44.1 and 44.0 uA against 50.8 uA by hand). The other crossings were not run again.

## Capacitor array

The caps bench on cap_array, from `signoff sim signoff/crossings_sky130.toml caps` and the same command with `--schematic`, on a clean tree of commit 0851db2 after `make`. The array has the pattern, the separate Cs top plates (topp, topn) and the shielded tracks of the capacitor array note (Capacitor array, "Layout"). The bench holds the top plates at vcmx with the summing nodes and takes each capacitance from the currents into both nets of its half. Every figure meets its row.

| crossing | Cs/Ci p, extracted | Cs/Ci n, extracted | Cs p, extracted (fF) | Ci p, extracted (fF) | Cs n, extracted (fF) | Ci n, extracted (fF) | Cs/Ci, schematic |
|---|---|---|---|---|---|---|---|
| tt, for reference | 0.85912 | 0.85861 | 3655.7 | 4255.1 | 3660.2 | 4262.9 | 0.85897 |
| ss_cold | 0.85912 | 0.85861 | 3655.7 | 4255.1 | 3660.2 | 4262.9 | 0.85897 |
| ff_hot_low | 0.85912 | 0.85861 | 3655.7 | 4255.1 | 3660.2 | 4262.9 | 0.85897 |
| ss_caps_low | 0.85914 | 0.85855 | 3159.5 | 3677.5 | 3164.1 | 3685.3 | 0.85898 |
| ss_cold_caps_high | 0.85910 | 0.85866 | 4200.7 | 4889.7 | 4205.3 | 4897.5 | 0.85897 |
| ff_caps_high | 0.85910 | 0.85866 | 4200.7 | 4889.7 | 4205.3 | 4897.5 | 0.85897 |
| limit | 0.854407 to 0.862993 | 0.854407 to 0.862993 | | | | | |

The MIM model has no temperature or supply term, so each figure follows the capacitor corner alone. ss_caps_low repeats the ff_cold figures of the capacitor array note (Capacitor array, "Results") and the two high crossings those of ss_hot. The schematic halves are equal and stay at 67/78.

The two halves have moved apart since commit 4e4fcae, when both plates of every unit sat on the summing node and both halves lay 0.019 to 0.044 % above 67/78. The p half now lies 0.014 to 0.019 % above it and the n half 0.037 to 0.049 % below it. The n half has no Cs stub to match its Ci stub, the likely cause named in the same note. The n half at ss_caps_low is furthest from 67/78 (0.85855, −0.049 %), and the p half at ss_caps_low is nearest a limit, 0.0039 under 0.862993. Cs and Ci of the p half at tt are 16 and 18 fF above the figures of 4e4fcae, and those of the n half are about 5 and 8 fF above the p half.

## Stage

The settle bench on the extracted sc_integrator, from `signoff sim signoff/crossings_sky130.toml settle`, on the tree of commit bac19c8 after `make`. The bench also reads the hold through p1, which our own row holds to 0.1 % of a full-scale step (doc/stage.md, "Results"). The schematic view was not run at the crossings.

| crossing | error at the fall of p2 (%) | slew time to the handover (ns) | hold in p1 (%) | output common mode in p1, peak to peak (mV) | output common mode (V) | stress (x VDD) |
|---|---|---|---|---|---|---|
| tt, for reference | 0.0052 | 60.3 | 0.0071 | 4.9 | 0.921 | 1.075 |
| ss_cold | 0.0025 | 60.4 | 0.0459 | 31.6 | 0.844 | 1.082 |
| ff_hot_low | 0.0002 | 59.8 | 0.0056 | 3.9 | 0.821 | 1.078 |
| ss_caps_low | 0.0048 | 51.3 | 0.0065 | 3.9 | 0.844 | 1.079 |
| ss_cold_caps_high | 0.0538 | 71.1 | 0.0267 | 22.3 | 0.846 | 1.083 |
| ff_caps_high | 0.0018 | 75.2 | 0.0053 | 4.6 | 1.001 | 1.076 |
| limit | 0.1 | | 0.1 | | | 1.1 |

The settle bench takes a +FS step in period 10. The settle_neg and settle_neg_next benches are the same deck with a −FS step (vinp low, vinn high) in period 28, 24 periods after the preset, when the common mode has settled at the slow, cold crossings. In settle_neg the input returns to vcm 20 ns into the step's p2, as in the settle bench. In settle_neg_next the next sample's +FS input arrives then, as in the loop. Their rows in signoff/crossings_sky130.toml hold each to the settle row's 0.1 %. From `signoff sim signoff/crossings_sky130.toml settle_neg` and `settle_neg_next` on the same tree:

| crossing | settle_neg: error at the fall of p2 (%) | settle_neg_next: error at the fall of p2 (%) | stress, both (x VDD) |
|---|---|---|---|
| tt, for reference | 0.0092 | 0.0092 | 1.075 |
| ss_cold | 0.0015 | 0.0015 | 1.082 |
| ff_hot_low | 0.0034 | 0.0034 | 1.078 |
| ss_caps_low | 0.0091 | 0.0091 | 1.079 |
| ss_cold_caps_high | 0.0696 | 0.0697 | 1.083 |
| ff_caps_high | 0.0013 | 0.0012 | 1.076 |
| limit | 0.1 | 0.1 | 1.1 |

At the locked corners, where CI does not run these two benches, the same decks run once by `signoff sim` from a scratch configuration that held ss_hot and ff_cold with these two benches, on the tree of commit 9856e1d, read 0.0211 and 0.0211 % at ss_hot and 0.0014 and 0.0014 % at ff_cold, with a stress of 1.079 and 1.076 VDD. Every crossing meets the settle and hold rows with a step of either sign, and with the input that follows it in p2. ss_cold_caps_high comes nearest the settle row, at 0.054 % for the +FS step and 0.070 % for the −FS step, and ss_cold nearest the hold row, at 0.046 %. The input that arrives in p2 moves the error by at most 0.0002 points, because a vss lane runs between the vinp and ibias lanes (doc/stage.md, "Results"). At both slow, cold crossings the output common mode still moves by 22 to 32 mV over the last 60 ns of p1, where the other crossings read 4 to 5 mV.

With the nulling device's gate at vdd (the same bench at commit b0d2f01) the op-amp oscillated in p1 at the slow, cold crossings, 0.49 and 1.00 % of a full-scale step peak to peak where every other crossing read under 0.008 %, and the settle row missed at 0.71 and 1.41 %. The loop bench's margins at every crossing, before and after, are in doc/opamp.md ("The loop bench").

The burst bench on the extracted sc_integrator, from `signoff sim signoff/crossings_sky130.toml burst`, on the tree of commit bac19c8. en rises 5 ns after a rise of p1, and after the preset and 12 periods at vcm the differential input alternates between −FS and +FS for 12 samples, each input 0.3 VDD from vcm, with the clocks running as in the loop. The clocks and en come from 300 ohm, the inputs from 100 ohm, vcm and vcmx from 50 ohm, and ibias from a PMOS mirror. benches/burst.sp reads the differential output and its common mode at the nominal fall of each p2. Our own row burst holds each sample's change of the output within 0.6 % of a full-scale step of a1 times its input, the ratio row's 0.5 % of a1 and the settle row's 0.1 % together.

| crossing | sample error (%) | drift from the ideal integrator (%) | common mode from vcm, largest (% of VDD) | highest output (x VDD) | lowest output (x VDD) | stress (x VDD) |
|---|---|---|---|---|---|---|
| tt, for reference | 0.138 | 0.233 | 2.24 | 0.909 | 0.144 | 1.075 |
| ss_cold | 0.142 | 0.340 | 3.23 | 0.946 | 0.103 | 1.082 |
| ff_hot_low | 0.132 | 0.266 | 1.41 | 0.885 | 0.127 | 1.076 |
| ss_caps_low | 0.160 | 0.340 | 3.18 | 0.917 | 0.158 | 1.079 |
| ss_cold_caps_high | 0.229 | 0.484 | 3.07 | 0.934 | 0.088 | 1.083 |
| ff_caps_high | 0.110 | 0.122 | 1.66 | 0.882 | 0.129 | 1.072 |
| limit | 0.6 | | | | | |

Every crossing meets the burst row. The sample error includes the realised ratio's own offset from a1, 0.1 % at tt (ratio row). The common mode is read at the falls of p2 and the highest and lowest outputs over the whole burst, the transients of each phase included. Each run takes about 2 minutes of one core. At tt, ss_hot and ff_cold it would add about 6 core-minutes to each CI run. CI on two cores took 26 minutes of its 60 at commit 0eb18dc and 54 at commit 58753f6 on a slower machine (doc/ci_time.md), so the bench runs at the crossings only (design review, case SU22).

The deadstart bench on the extracted op-amp at the crossings, from `signoff sim signoff/crossings_sky130.toml deadstart` on the tree of commit eb747bf, whose op-amp GDS, netlist and deadstart deck `make` builds byte for byte as at commit bac19c8. Each figure is the worse of the two starts.

| crossing | tail (uA) | each second stage (uA) | vdd and ibias current (uA) | branch_error_pct | biased after, guess (us) |
|---|---|---|---|---|---|
| tt, for reference | 20.72 | 49.29 | 179.8 | 7.65 | 0.78 |
| ss_cold | 18.28 | 46.68 | 181.7 | 16.19 | 0.39 |
| ff_hot_low | 20.51 | 49.08 | 172.3 | 8.04 | 1.17 |
| ss_caps_low | 20.48 | 48.60 | 179.1 | 8.93 | 0.78 |
| ss_cold_caps_high | 18.36 | 46.65 | 181.7 | 15.83 | 0.39 |
| ff_caps_high | 20.84 | 49.61 | 178.7 | 7.04 | 0.78 |
| limit | | | | 10 | |

Every branch conducts at the end of both starts everywhere. Both slow, cold crossings miss our own deadstart row, because the tail and the second stages carry 13 to 16 % under the size report's ideal mirror ratios at −40 C (doc/opamp.md, "The deadstart bench").

The startup bench on the extracted sc_integrator, from `signoff sim signoff/crossings_sky130.toml startup`, on the tree of commit bac19c8 after `make` (20 periods in each of the first two runs, 8 in the run from power-down and 5 in the restart after it; the entry allows 90 minutes, because the crossings run at once). Each cell gives the power-up run, the run after the burst and, for the junction and the stress, the run from power-down and the restart.

| crossing | boot_cycles | cm_cycles | junction forward bias (V) | stress (x VDD) |
|---|---|---|---|---|
| tt, for reference | 4 / 1 | 7 / 6 | 0.565 / 0.380 / 0.380 / 0.380 | 1.0744 / 1.0763 / 1.0749 / 1.0749 |
| ss_cold | 4 / 1 | 9 / 9 | 0.763 / 0.354 / 0.354 / 0.354 | 1.0826 / 1.0825 / 1.0819 / 1.0824 |
| ff_hot_low | 4 / 1 | 7 / 6 | 0.363 / 0.340 / 0.340 / 0.340 | 1.0768 / 1.0773 / 1.0772 / 1.0776 |
| ss_caps_low | 4 / 1 | 7 / 6 | 0.493 / 0.420 / 0.420 / 0.420 | 1.0785 / 1.0854 / 1.0786 / 1.0786 |
| ss_cold_caps_high | 4 / 1 | 10 / 11 | 0.768 / 0.333 / 0.332 / 0.332 | 1.0825 / 1.0819 / 1.0825 / 1.0824 |
| ff_caps_high | 4 / 1 | 7 / 5 | 0.611 / 0.340 / 0.340 / 0.340 | 1.0721 / 1.0767 / 1.0717 / 1.0716 |
| limit | 8 | 8 | 0.6, see doc/boot_switch.md | 1.1 |

The restart's stress is judged from the end of the run from power-down, so its full-scale sample is judged too. Every run stays at 1.086 VDD or under at every crossing.

Both slow, cold crossings miss startup_cm, by one to three cycles (9 and 9 cycles at ss_cold, 10 and 11 at ss_cold_caps_high). The switch from each refresh node to nbias, a 1 um NMOS, barely conducts at −40 C and 1.62 V, and the refresh capacitor, twice the sense capacitor since the start-up work, does not settle in a phase. In a scratch copy of the extracted ss_cold deck of commit 2a274d3 with the four refresh switches widened to 4 um, the common mode kept 0.65 of its error a cycle and was within 1 % in cycle 10 of the power-up run (design review, case SU19). The miss is listed in signoff/pending.

The power-up run's junction forward bias passes 0.6 V at ss_cold (0.76 V), ss_cold_caps_high (0.77 V) and ff_caps_high (0.61 V), where the locked corners stay at or under 0.596 V. The peak comes while vdd is under about 0.9 V and the logic has not resolved, which holding the switches off through the preset does not reach (doc/boot_switch.md, "Power-up"). Every run after a burst stays at 0.42 V or under, as in normal operation.

