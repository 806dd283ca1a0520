# Integrator stage

The stage is the fully differential switched-capacitor integrator of the loop, a1·z⁻¹/(1 − z⁻¹) with a1 = Cs/Ci. Each half samples its input onto Cs against vcmx during p1 and moves that charge onto Ci during p2. The op-amp (doc/opamp.md), the capacitor array (doc/cap_array.md) and the bootstrapped switch (doc/boot_switch.md) are signed off on their own. This note covers what joins them: the plain switches, S3, the enable and preset logic, and the stage's own benches.

The cell is `sc_integrator`. size/netlist.tcl writes its schematic from the sizes dict, with the subcircuits of every cell it uses, and layout/stage.tcl places and routes it.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V on SKY130 |
| en | input | high: active; low: power-down, with the ibias pin open |
| p1, p1d, p2, p2d | input | non-overlapping phases, 4 ns apart, p1d and p2d 2 ns later |
| vinp, vinn | input | differential input, each 0.2 to 0.8 VDD |
| voutp, voutn | output | differential output, 0.5 pF to ground each |
| vcm | input | VDD/2, the input and output common mode |
| vcmx | input | the op-amp's input common mode, 0.31 V (size report) |
| ibias | input | 2.5 uA into the pin from a PMOS mirror |

## Circuit

| instance | cell | connection | phase |
|---|---|---|---|
| s1p, s1n | boot_switch | vinp, vinn to the Cs bottom plate (botp, botn) | p1d |
| s3p, s3n | boot_switch | vcm to the Cs bottom plate | p2d |
| s2p, s2n | plain_switch | Cs top plate (topp, topn) to vcmx | p1g, and the preset |
| s4p, s4n | plain_switch | Cs top plate to the summing node (sump, sumn) | p2g, and the preset |
| keepp, keepn | keeper | Cs bottom plate to vcm | while en is low |
| array | cap_array | Cs from top to bottom plate, Ci from summing node to output | |
| amp | opamp | inp on sumn, inn on sump, outputs on voutp and voutn, ready to the logic | |
| gates | logic | clock gating and preset | |

The op-amp's inp takes the n half's summing node because Ci of the p half runs from voutp to sump, and the op-amp is non-inverting from inp to outp. The MIM top plates of Cs face the switched top-plate net and those of Ci face the summing node, so the larger bottom-plate parasitics always hang on driven nets.

| device | cell | size (um) | role |
|---|---|---|---|
| main | plain_switch | 11.0 / 0.15, 4 fingers | S2 or S4 on its phase |
| preset | plain_switch | 1.0 / 0.15 | closes S2 and S4 during the preset |
| keep | keeper | 1.0 / 0.15 | holds the Cs bottom plate at vcm in power-down |
| ready_up, ready_down | opamp | 7.28 / 2 PMOS on vbp, 0.96 / 2 NMOS on nbias | ready rises once vbp delivers twice what the NMOS sinks at nbias |
| ready_off | opamp | 1.0 / 0.15 | holds ready low while en is low |
| nand, drive | logic | 2.0 / 0.15; 4.0 and 8.0 / 0.15 | p1b = NAND(p1, en), p1g its inverse, and the same for p2; p1g and p2g drive S2 and S4 |
| pass, read, clear | logic | 0.42, 2.0 and 4.0, 1.0 / 0.15 | three transmission-gate latches on p1g, p2g and p1g, cleared while en is low |
| nor, buffers | logic | 1.0 to 4.0 / 0.15 | preset = NOR(enb, q3), then presetb and preset |

## Operation

S2 opens on the fall of p1, 2 ns before S1 opens on p1d, so the sampled charge is set by the top plate and S1's injection does not depend on the signal. In p2, S3 returns the bottom plate to vcm and S4 joins the top plate to the summing node, and the op-amp moves the charge onto Ci. A full-scale differential input (each input 0.3 VDD from vcm) moves each output by a1·0.3·VDD, 0.46 V at 1.8 V.

S2, S4, the op-amp's CMFB switches and the latches run on p1g, p1b, p2g and p2b, which the logic gates with en ahead of their inverters. With en low those lines are static and the bootstrapped switches hold themselves off, so a clock that keeps running moves only the NAND inputs of the logic and of the four bootstrapped switches. The keepers hold both Cs bottom plates at vcm through power-down, because S3 is off then, so the first sample after en sees a plate at vcm (review of the turn-off order, case T8).

The preset is high from en rising until the third latch takes ready, at the second rise of p1 after ready. ready is a replica inside the op-amp's bias block: a PMOS on vbp sized for twice ibias against an NMOS on nbias sized for ibias, so it rises once vbp has come most of the way down from vdd, however slowly the supply or the bias comes up. While the preset is high, S2 and S4 both conduct so the summing nodes sit at vcmx, the op-amp holds both outputs at vcm with its output stage cut off and ties ctl to nbias, so Ci is emptied of the last burst's charge and the CMFB's sense capacitors follow the bias as it starts. Its fall stores vcm − nbias on the sense capacitors. On the schematic at tt (the settle deck of commit 9ad206d, run by hand with the two instants measured) ready rises 458 ns after en, when vbp is 46 mV from its final 0.598 V, and the preset falls at 787 ns, the second rise of p1 after it. The first integration after the preset carries the sample taken in the p1 that the preset's fall starts.

## Departures from the plan

- S3 is bootstrapped, with the same cell as S1. The plan makes it a transmission gate unless (R_S3 + R_S4)·Cs exceeds a fifth of the settling time constant at a reasonable width. A 20 um gate gives 3.0 ns at ss_hot against 2.7 ns (a fifth of 1/wc), and at the slow cold crossing the hand model has both devices off (ngspice: 10.3 kOhm for a 10 um gate). The size report gives the figures.
- A keeper per half holds the Cs bottom plate at vcm while en is low, because the bootstrapped S3 is gated off in power-down like S1.
- The preset holds from en rising until the bias has started, not for one clock period in the fourth (design review, case O11). In the stage's first runs a one-period preset left the op-amp running open loop from its power-down state through three periods of bias start: the Cs bottom plate was kicked to 1.97 V through S4 while it floated between p1d and p2d, and the CMFB's sample node to −0.23 V, 1.13 VDD on its switches (settle bench on the schematic at tt). A preset held from en for four counted periods removed both, but the review of this stage showed that counting clocks cannot follow a slow supply ramp (design review, case ST3), so the count now starts from the op-amp's ready.
- S2 and S4 take the gated clocks. On the raw clocks their gates drew 0.23 uA from the clock drivers in power-down (design review, case ST4).
- The capacitor array carried Cs's top plates on the summing-node tracks, which leaves no place for S2 and S4. Cs's top plates now run on nets of their own, topp and topn (doc/cap_array.md).
- vbnc, the NMOS cascodes' gate line, floats while the bias starts and was kicked 0.2 V below vss (0.37 V later on) by the first stage's nodes as the preset pulled them about, which put 1.114 VDD across vbnc_source against vbp still at vdd. A PMOS gate capacitor to vdd (8/3 um) on vbnc, about 200 fF while vbnc is near vss, holds the dip to a few tens of mV. An NMOS one to vss was tried first and held it to 0.05 V on the schematic, but it is depleted near 0 V, where the kick comes, and gives about a third of its area's capacitance there (design review, case ST6).
- The op-amp is sized with the switches' delay, (R_S3 + R_S4)·Cs, taken out of the linear settling window. Its first stage grew by 0.6 %.

## Sizing

size/switch.tcl sizes S2 and S4 for the ron_max target of the sampling switch (200 ohm over the margin of 1.25) at ss_hot and at the slow cold crossing (ss, −40 C, 1.62 V), each at vcmx with its body at vss. The kit's characterisation (size/characterise.tcl) holds that crossing apart from the locked corners for this. size/stage.tcl then decides S3, adds the switches' delay to the op-amp's settling, and prints the budget.

Figures from build/sky130/size_report.txt (make at commit 10be2c7):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| S3 Ron, bootstrapped at vcm (ohm) | 91.1 | 133.6 | 61.4 |
| S2, S4 Ron at vcmx (ohm) | 97.5 | 159.9 | 60.6 |
| (R_S3 + R_S4)·Cs (ns) | 0.66 | 1.18 | 0.36 |
| loop time constant 1/wc (ns) | 12.3 | 15.8 | 8.8 |
| slew time (ns) | 120.3 | 112.5 | 133.7 |
| error at the fall of p2 (%) | 0.020 | 0.033 | 0.017 |

S2 and S4 reach 115.9 ohm at the slow cold crossing. A 20 um transmission gate for S3 gives (R_gate + R_S4)·Cs = 3.0 ns at ss_hot, just under a fifth of 1/wc there (3.157 ns), and is open in the hand model at the crossing, so S3 is bootstrapped. The settling budget at ss_hot, 195 ns from the rise of p2 to its fall, is 112.5 ns of slewing, 1.18 ns for the switches and 81.3 ns of linear settling, 5.15 loop time constants. Slewing is the largest term.

The op-amp is sized with the parasitics of the extracted stage (doc/opamp.md): 1.8 pF on each summing node for the differential signal, 0.24 pF of it to fixed nets and the rest the coupling of 0.78 pF between the halves' summing nodes and Cs top plates counted twice, and 0.82 pF on each output besides the 0.5 pF load. Its error target is a third of the specification's 0.1 %, because the hand model has no overshoot after slewing and the extracted stage overshoots by 12 % at ss_hot. With the larger Cp the op-amp's half of the noise budget needs a Cc of at least 897 fF.

The hand Ron of a 10 um NMOS at vcmx is 15 to 19 % over ngspice (109 against 95 ohm at tt, 182 against 153 at ss_hot, 132 against 111 at the crossing; tests/stage.test, case 8.1). The hand Ron of a transmission gate at vcm is 0.47 (tt) and 0.68 (ss_hot) of ngspice's, because the kit's triode fit is extrapolated below its Vgs range. That case stands as a listed miss; it errs towards the gate, so the decision to bootstrap S3 holds with ngspice's figures.

## Results

Figures from `signoff run signoff/sc_integrator_sky130.toml` on the extracted stage, at commit 10be2c7, except where a row says otherwise.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| settle: error at the fall of p2 (%) | 0.0059 | 0.0439 | 0.0003 | at most 0.1 |
| settle: step, differential (V) | 0.9314 | 0.8379 | 1.0252 | |
| settle: stress (x VDD) | 1.0868 | 1.0886 | 1.0855 | at most 1.1 |
| active current, vdd and ibias (uA) | 180.1 | 180.0 | 179.5 | at most 150 (stretch) |
| output common mode before the step (V) | 0.950 | 0.884 | 1.019 | vcm 0.90, 0.81, 0.99 |
| ratio: Cs/Ci by charge transfer | 0.859557 | 0.859474 | 0.859649 | 0.854407 to 0.862993 |
| ratio: output change of the zero-input integration (uV) | 106 | 16 | 279 | |
| ratio: stress (x VDD) | 1.0868 | 1.0887 | 1.0856 | at most 1.1 |
| standby: vdd and ibias with en low (nA) | 9.97 | | | at most 100 |
| standby: clock drivers' sourced current (nA) | 1800 | | | printed |
| area (um²) | 81,229 | | | at most 50,000 (stretch) |

- The standby run draws 178.8 uA with en high in the period before en falls. bias_gate_removed, which ties the bias block's enable gate active, fails the standby row in every signoff run.
- The clock drivers' figure is the charge that the four clock sources put into the stage's clock pins in power-down, mostly into the wiring of the long clock lanes and the NAND inputs of the logic and of the four bootstrapped switches. The specification's row counts vdd and ibias only, and the figure is printed so that the loop's clock driver can be sized for it.
- On the intermediate sizing of commit 0535617, the largest stress in settle at ss_hot, 1.087 VDD, was the preset line, which overshoots vdd by 0.14 V, against the sources of the devices that it drives from vss (that run's deck at ss_hot with every pair over 1.74 V printed, outside signoff). The latches' storage nodes and ready came next, at 1.08 VDD. This was not read again on the final sizing.
- The area is the bounding box of the cell, 427.5 x 189.8 um in its LEF. The op-amp (405.7 x 56.2 um after its resize) sets the width, and the array and the four bootstrapped switches set the height of the band. The stretch row is missed.
- The output common mode sits 29 to 74 mV above vcm, the op-amp's static common-mode offset (doc/opamp.md, open points), which the swing to 0.8 VDD loses.

Halving the maximum step of the settle transient at tt (0.5 ns instead of 1 ns, the same deck run by hand on the extracted netlist of the intermediate sizing, commit 0535617) gave 0.00512 % against 0.00541 % and the same stress, 1.0853 VDD (design review DR13). It was not run again on the final sizing.

The hand figures were set against the settle transient once, at tt on the extracted stage (design review DR3):

| figure | hand | ngspice | hand over ngspice |
|---|---|---|---|
| slew time: p2 rising to the error falling to the handover, 14.9 % of the step (ns) | 120.3 | 70.8 | 1.70 |
| ln(step/error) at 130.4 ns after p2 rises, where ngspice's error is 2 % | 2.36 | 3.91 | 0.60 |
| active current (uA) | 170.6 | 180.1 | 0.95 |

The hand active current is the op-amp's 169.5 uA and 0.29 uA for each of the four bootstrapped switches' boosted nodes. The hand model slews at half the bare slew rate (doc/opamp.md, Sizing), which the step study of the op-amp alone supported, and the extracted stage slews faster than that. Its slewing therefore ends 49 ns late, and at 130.4 ns it still carries 9.4 % of the step where ngspice has 2 %. The hand bench of the start-up issue judges these rows within 25 %, which the slew time and ln(step/error) miss today.

## Open points

- Active current and area miss their stretch rows: 180.1 uA against 150 and 81,229 um² against 50,000. The op-amp grew when it was sized with the extracted parasitics (doc/opamp.md).
- The hand slew time and ln(step/error) disagree with the settle transient by more than 25 % (Results).
- The settle row misses at the slow, cold crossings, 1.10 % at ss, −40 C and 2.08 % with the capacitors high, because the op-amp's nulling device is far too resistive there (doc/crossings.md, design review case ST12). It stands in signoff/pending.
- The startup, thd, noise and hand benches come with the start-up issue (signoff/pending).
- The summing nodes of the two halves couple by 0.78 pF in the array, which lowers the feedback factor from 0.517 to 0.434 and raised the op-amp's Cc for noise.
