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
| s1p, s1n | boot_switch | vinp, vinn to the Cs bottom plate (botp, botn) | p1d, with run high |
| s3p, s3n | boot_switch | vcm to the Cs bottom plate | p2d, with run high |
| s2p, s2n | plain_switch | Cs top plate (topp, topn) to vcmx | p1g, and the preset |
| s4p, s4n | plain_switch | Cs top plate to the summing node (sump, sumn) | p2g, and the preset |
| keepp, keepn | keeper | Cs bottom plate to vcm | hold, while en is low or the preset is high |
| array | cap_array | Cs from top to bottom plate, Ci from summing node to output | |
| amp | opamp | inp on sumn, inn on sump, outputs on voutp and voutn, ready to the logic | CMFB on p1cm and p2g |
| gates | logic | clock gating and preset | |

The op-amp's inp takes the n half's summing node because Ci of the p half runs from voutp to sump, and the op-amp is non-inverting from inp to outp. The MIM top plates of Cs face the switched top-plate net and those of Ci face the summing node, so the larger bottom-plate parasitics always hang on driven nets.

| device | cell | size (um) | role |
|---|---|---|---|
| main | plain_switch | 11.0 / 0.15, 4 fingers | S2 or S4 on its phase |
| preset | plain_switch | 1.0 / 0.15 | closes S2 and S4 during the preset |
| keep | keeper | 1.0 / 0.15 | holds the Cs bottom plate at vcm in power-down and through the preset |
| ready_up, ready_down | opamp | 7.28 / 2 PMOS on vbp, 0.96 / 2 NMOS on nbias | ready rises once vbp delivers twice what the NMOS sinks at nbias |
| ready_off | opamp | 1.0 / 0.15 | holds ready low while en is low |
| ready_cap | opamp | 4.0 / 3.0 PMOS, gate on ready | holds ready against the enable edges' coupling |
| nand, drive | logic | 2.0 / 0.15; 4.0 and 8.0 / 0.15 | p1b = NAND(p1, en), p1g its inverse, and the same for p2; p1g and p2g drive S2 and S4 |
| pass, read, clear | logic | 0.42, 2.0 and 4.0, 1.0 / 0.15 | three transmission-gate latches on p1g, p2g and p1g, cleared while en is low |
| nor, buffers | logic | 1.0 to 4.0 / 0.15 | preset = NOR(enb, q3), then presetb and preset |
| run, hold | logic | 2.0 and 4.0 / 0.15; 1.0 and 2.0 / 0.15 | run = NOR(enb, preset) enables S1 and S3, hold = NOT run drives the keepers |
| cm | logic | 2.0 / 0.15; 1.0 and 2.0 / 0.15 | p1cmb = NAND(p1, q3), p1cm its inverse, drive the op-amp's CMFB switches of p1 |

## Operation

S2 opens on the fall of p1, 2 ns before S1 opens on p1d, so the sampled charge is set by the top plate and S1's injection does not depend on the signal. In p2, S3 returns the bottom plate to vcm and S4 joins the top plate to the summing node, and the op-amp moves the charge onto Ci. A full-scale differential input (each input 0.3 VDD from vcm) moves each output by a1·0.3·VDD, 0.46 V at 1.8 V.

S2, S4, the latches and the op-amp's CMFB switches of p2 run on p1g, p1b, p2g and p2b, which the logic gates with en ahead of their inverters. The CMFB switches of p1, which join each output to its refresh capacitor and the refresh node to ctl, run on p1cm and p1cmb, gated by the last latch, so they stay open until the preset falls. In power-down the op-amp holds its drivers off, and the outputs rest where leakage leaves them while each CMFB sample node keeps the vcm of its last p2. A p1 that joined them as en rose would move the refresh nodes and ctl by the difference, and an output near vss took them about 0.5 V under vss. With en low those lines are static and the bootstrapped switches hold themselves off, so a clock that keeps running moves only the NAND inputs of the logic and of the four bootstrapped switches. The keepers hold both Cs bottom plates at vcm through power-down and the preset, because S3 is off then, so the first sample after the preset sees a plate at vcm (review of the turn-off order, case T8).

The preset is high from en rising until the third latch takes ready, at the second rise of p1 after ready. ready is a replica inside the op-amp's bias block: a PMOS on vbp sized for twice ibias against an NMOS on nbias sized for ibias, so it rises once vbp has come most of the way down from vdd, however slowly the supply or the bias comes up. While the preset is high, S2 and S4 both conduct so the summing nodes sit at vcmx, the op-amp holds both outputs at vcm with its output stage cut off and ties ctl to nbias, so Ci is emptied of the last burst's charge and the CMFB's sense capacitors follow the bias as it starts. Its fall stores vcm − nbias on the sense capacitors. After a long power-down, with en rising 5 ns after a rise of p1, the preset falls 1169 ns after en at tt on the extracted stage, three periods (the startup bench's run from power-down, "Start-up" below, which gives the fall for every run and corner). The first integration after the preset carries the sample taken in the p1 that the preset's fall starts.

S1 and S3 take run = NOR(enb, preset) on their enables, so they stay off through the preset. With a switch disabled its charge device is on, so every Cb is full before its switch first closes. A switch that turns off while its Cb is partly charged drops boot_top to about Cb's voltage, and the p+ source of the charge device, at vdd, is then forward-biased by vdd less that voltage. In the power-up of the startup bench this reached 0.84 V at ff_cold after extraction, past the 0.6 V at which the junction injects into the substrate. hold, the inverse of run, drives the keepers, so the Cs bottom plates also stay at vcm until S1 first closes.

Three limits remain. While vdd is under about 0.9 V the logic has not resolved and run sits near half of vdd, so the switches still toggle partly while Cb fills. The power-up's forward bias now peaks there, at 0.60 V (ff_cold), 0.56 V (tt) and 0.50 V (ss_hot) in the startup bench after extraction. The preset also falls about as late as p1d rises (0.1 ns before the middle of its edge at tt, 0.7 ns after it at ss_hot), and run follows 0.6 to 1.2 ns later, so S1's first sample after the preset starts on run's edge rather than on p1d's. It closes 0.7 ns late at tt and 1.9 ns late at ss_hot, out of a p1d of 190.8 ns. And as en rises, enb falls about 1 ns before the preset rises, so run pulses to 1.21 V at tt (1.28 V at ff_cold) for about 1 ns while p2d may be high, and S3 closes partly for that time. Its Cb is full then, and the run after the burst shows no forward bias over 0.39 V and no stress over the row. Taking run from the third latch, NOR(enb, r3), would remove the pulse; it was not built.

## Departures from the plan

- S3 is bootstrapped, with the same cell as S1. The plan makes it a transmission gate unless (R_S3 + R_S4)·Cs exceeds a fifth of the settling time constant at a reasonable width. A 20 um gate gives 3.0 ns at ss_hot against 2.7 ns (a fifth of 1/wc), and at the slow cold crossing the hand model has both devices off (ngspice: 10.3 kOhm for a 10 um gate). The size report gives the figures.
- A keeper per half holds the Cs bottom plate at vcm while en is low or the preset is high, because the bootstrapped S3 is gated off then like S1.
- The preset holds from en rising until the bias has started, not for one clock period in the fourth (design review, case O11). In the stage's first runs a one-period preset left the op-amp running open loop from its power-down state through three periods of bias start: the Cs bottom plate was kicked to 1.97 V through S4 while it floated between p1d and p2d, and the CMFB's sample node to −0.23 V, 1.13 VDD on its switches (settle bench on the schematic at tt). A preset held from en for four counted periods removed both, but the review of this stage showed that counting clocks cannot follow a slow supply ramp (design review, case ST3), so the count now starts from the op-amp's ready.
- S2 and S4 take the gated clocks. On the raw clocks their gates drew 0.23 uA from the clock drivers in power-down (design review, case ST4).
- S1 and S3 stay disabled through the preset (run), and the keepers hold the Cs bottom plates until then (hold), so no switch turns off on a part-charged Cb at power-up (design review, case SU17).
- The op-amp's CMFB switches of p1 take p1cm = AND(p1, q3) from the logic, so they stay open until the preset falls. On p1g, an en rising inside p1 after power-down took ctl_sw to 1.23 VDD at tt after extraction (design review, case SU20).
- ready carries a PMOS gate capacitor to vdd, 4/3 um. As en rises, enb, presetb and off fall beside ready's track while only its weak replica holds it, and it was kicked 0.175 V below vss in the extracted stage, 1.105 VDD against vbp at vdd (design review, case SU18).
- The capacitor array carried Cs's top plates on the summing-node tracks, which leaves no place for S2 and S4. Cs's top plates now run on nets of their own, topp and topn (doc/cap_array.md).
- vbnc, the NMOS cascodes' gate line, floats while the bias starts and was kicked 0.2 V below vss (0.37 V later on) by the first stage's nodes as the preset pulled them about, which put 1.114 VDD across vbnc_source against vbp still at vdd. A PMOS gate capacitor to vdd (8/3 um) on vbnc, about 200 fF while vbnc is near vss, holds the dip to a few tens of mV. An NMOS one to vss was tried first and held it to 0.05 V on the schematic, but it is depleted near 0 V, where the kick comes, and gives about a third of its area's capacitance there (design review, case ST6).
- The op-amp is sized with the switches' delay, (R_S3 + R_S4)·Cs, taken out of the linear settling window. Its first stage grew by 0.6 %.

## Sizing

size/switch.tcl sizes S2 and S4 for the ron_max target of the sampling switch (200 ohm over the margin of 1.25) at ss_hot and at the slow cold crossing (ss, −40 C, 1.62 V), each at vcmx with its body at vss. The kit's characterisation (size/characterise.tcl) holds that crossing apart from the locked corners for this. size/stage.tcl then decides S3, adds the switches' delay to the op-amp's settling, and prints the budget.

Figures from build/sky130/size_report.txt (make at commit 3cd4971):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| S3 Ron, bootstrapped at vcm (ohm) | 91.1 | 133.6 | 61.4 |
| S2, S4 Ron at vcmx (ohm) | 97.5 | 159.9 | 60.6 |
| (R_S3 + R_S4)·Cs (ns) | 0.66 | 1.18 | 0.36 |
| loop time constant 1/wc (ns) | 11.9 | 15.2 | 8.5 |
| slew time, kick included (ns) | 60.4 | 55.1 | 68.9 |
| overshoot after slewing (%) | 10.7 | 13.9 | 7.7 |
| error at the fall of p2 (%) | 0.0030 | 0.033 | 0.0003 |

S2 and S4 reach 115.9 ohm at the slow cold crossing. A 20 um transmission gate for S3 gives (R_gate + R_S4)·Cs = 3.0 ns at ss_hot, just under a fifth of 1/wc there (3.04 ns), and is open in the hand model at the crossing, so S3 is bootstrapped. The settling budget at ss_hot, 195 ns from the rise of p2 to its fall, is 55.1 ns of slewing, 1.18 ns for the switches and 138.7 ns of linear settling, 9.1 loop time constants, in which the step model of doc/opamp.md also places the overshoot.

The op-amp is sized with the parasitics of the extracted stage (doc/opamp.md): 1.8 pF on each summing node for the differential signal, 0.24 pF of it to fixed nets and the rest the coupling of 0.78 pF between the halves' summing nodes and Cs top plates counted twice, and 0.82 pF on each output besides the 0.5 pF load. Its error target is a third of the specification's 0.1 %, a margin kept from before the step model had its overshoot. With the larger Cp the op-amp's half of the noise budget needs a Cc of at least 897 fF.

The hand Ron of a 10 um NMOS at vcmx is 15 to 19 % over ngspice (109 against 95 ohm at tt, 182 against 153 at ss_hot, 132 against 111 at the crossing; tests/stage.test, case 8.1). The hand Ron of a transmission gate at vcm is 0.47 (tt) and 0.68 (ss_hot) of ngspice's, because the kit's triode fit is extrapolated below its Vgs range. That case stands as a listed miss; it errs towards the gate, so the decision to bootstrap S3 holds with ngspice's figures.

## Results

Figures from `.ci/run` on a clean clone of commit bac19c8 with an empty HOME (17.3 minutes on 8 cores, shared with runs at the crossings), whose `make test` runs `signoff run signoff/sc_integrator_sky130.toml` on the extracted stage, except where a row says otherwise.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| settle: error at the fall of p2 (%) | 0.0052 | 0.0207 | 0.0027 | at most 0.1 |
| settle: step, differential (V) | 0.9314 | 0.8380 | 1.0252 | |
| settle: stress (x VDD) | 1.0749 | 1.0786 | 1.0757 | at most 1.1 |
| hold: output in p1, peak to peak over the step (%) | 0.0071 | 0.0034 | 0.0067 | at most 0.1 (our own row) |
| hold: output common mode in p1, peak to peak (mV) | 4.9 | 3.1 | 4.7 | printed |
| active current, vdd and ibias (uA) | 189.6 | 189.0 | 188.9 | at most 150 (stretch) |
| output common mode after the step's hold (V) | 0.921 | 0.844 | 1.004 | vcm 0.90, 0.81, 0.99 |
| ratio: Cs/Ci by charge transfer | 0.859617 | 0.859529 | 0.859722 | 0.854407 to 0.862993 |
| ratio: output change of the zero-input integration (uV) | 20 | −41 | 152 | |
| ratio: stress (x VDD) | 1.0748 | 1.0786 | 1.0757 | at most 1.1 |
| standby: vdd and ibias with en low (nA) | 8.60 | | | at most 100 |
| standby: clock drivers' sourced current (nA) | 1960 | | | printed |
| area (um²) | 94,083 | | | at most 50,000 (stretch) |

- bias_gate_removed, which ties the bias block's enable gate active, fails the standby row in every signoff run, and the other six faults are caught as well (faults 7 of 7 in the same run).
- The clock drivers' figure is the charge that the four clock sources put into the stage's clock pins in power-down, mostly into the wiring of the long clock lanes and the NAND inputs of the logic and of the four bootstrapped switches. The specification's row counts vdd and ibias only, and the figure is printed so that the loop's clock driver can be sized for it.
- The hand bench counts the leakage of every gate of the preset logic as a path of its own ("Hand bench").
- The area is the bounding box of the cell, 481.2 x 195.3 um in its LEF. The op-amp sets the width, and the array and the four bootstrapped switches set the height of the band. The stretch row is missed.
- In the left channel a vss lane runs between the vinp and ibias lanes, because ibias is a high-impedance current input, and an input change in p2 beside it would kick the op-amp's bias while the output settles. The extracted stage has 0.07 fF from vinp to the ibias pin net. The crossings' rows settle_neg and settle_neg_next, a −FS step with the input returning to vcm or followed by the next +FS input in p2, judge it (doc/crossings.md).
- The output common mode sits 14 to 34 mV above vcm, the op-amp's static common-mode offset with the refresh's own injection (doc/opamp.md), which the swing to 0.8 VDD loses.
- The settle deck reads the hold over the last 60 ns of the p1 of periods 6 to 10, at zero input after the preset, and holds the largest differential swing to the settle row's 0.1 % of a full-scale step, because the next stage samples the output at the end of p1. On the symmetric schematic at zero input the differential figure is about 1e-11 % and shows nothing, so the row is read after extraction. In scratch copies of the extracted settle deck with the output common mode written out (the stage of commit 3a4cbff at tt, and an intermediate sizing of this op-amp at tt and at ss, −40 C), the output common mode is kicked about 0.2 V at the start of each phase and is back within about 40 ns at tt and 120 ns at ss, −40 C. The schematic of commit 3a4cbff and of this stage shows no such kick at tt. No row judges it.

Halving the maximum step of the settle transient at tt (0.5 ns instead of 1 ns, the same deck run by hand on the extracted netlist of the intermediate sizing, commit 0535617) gave 0.00512 % against 0.00541 % and the same stress, 1.0853 VDD (design review DR13). It was not run again on the sizings since.

The hand figures are held to ngspice by the hand bench ("Hand bench" below).

## Start-up

The startup bench (benches/startup.sp, with checks/startup.tcl as signoff's command) runs the stage through four starts: two in one transient of 51 clock periods, and two more in a transient of its own from the power-down operating point.

| run | from | then |
|---|---|---|
| power-up | every node at 0 V; vdd ramps from 0 to VDD in 1 us with en tied to it and the clocks running | 20 periods, counted from the start of the ramp |
| after a burst | one full-scale sample and one of the remainder (1/a1 − 1 of full scale), which leave the outputs 0.6 VDD apart, at the ends of their swing; en falls in the middle of the next p2 and rises again 4.2 periods later, 4 ns before a rise of p1 | 20 periods, counted from en rising |
| from power-down | the operating point with vdd up and en low, where leakage has set the outputs (1.27, 0.30 and 1.45 V at tt, ss_hot and ff_cold) and each CMFB sample node holds vcm; en rises 5 ns after the first rise of p1 | 8 periods; stress, junction and the preset's fall only |
| restart | in the same transient, one full-scale sample in period 10, which leaves the outputs about 0.76 and 0.24 VDD; en falls 100 ns into the next p2 and rises 50 ns into the p2 a period later, with p2d high | 5 periods from en rising; the stress from the end of the run from power-down, the sample included, the junction from en falling, and the preset's fall |

A current of gm·Vos/2 between the op-amp's two folding nodes stands for 5 mV of input offset from the burst on, with the largest gm of the input pair over the corners, so the offset is at least 5 mV at every corner. The runs from power-down have no offset. The ibias source gives its current only with 0.2 V of headroom, as a PMOS mirror would.

checks/startup.tcl finds the four charge devices in the extracted netlist by their nets, adds their source-junction currents to the deck, runs it and samples the waveforms that it writes. Each bootstrap capacitor is read 2 ns before its switch closes (p1d for S1, p2d for S3), and the output common mode 2 ns before each fall of p2. boot_cycles is the cycle from which every capacitor stays within 1 % of its value in the run's last cycle, and cm_cycles the same for the common mode. The first two runs print both, their stress, the peak forward bias of the charge devices' source junctions and the charge through them, the voltages of Cb, the hold capacitor and Ci when en rises, and the instant the preset falls. The run from power-down and the restart print their stress, the junction figures and the preset's fall after en rises, and the command fails unless the preset falls a period and a half before either run ends, so that its stress covers the first p1 in which the CMFB joins its sample nodes to the outputs.

Each of the first two runs is judged over 20 periods, more than twice the rows' 8 cycles. With 40 periods a run the 8-core signoff run of commit a2a2697 took 120 core-minutes, which we estimated too close to CI's hour on two cores; it was not run on two cores.

Figures from the same CI run of commit bac19c8, extracted (power-up / after the burst / from power-down / restart):

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| boot_cycles | 4 / 1 | 4 / 1 | 4 / 1 | at most 8 |
| cm_cycles | 7 / 6 | 7 / 6 | 7 / 6 | at most 8 |
| stress (x VDD) | 1.0744 / 1.0763 / 1.0749 / 1.0749 | 1.0784 / 1.0855 / 1.0786 / 1.0785 | 1.0720 / 1.0767 / 1.0717 / 1.0717 | at most 1.1 |
| preset falls, after the run's start or en rising (ns) | 1569 / 1178 / 1169 / 1319 | 1570 / 1178 / 1169 / 1320 | 1569 / 1177 / 1168 / 1319 | |
| junction forward bias, peak (V) | 0.565 / 0.380 / 0.380 / 0.380 | 0.499 / 0.384 / 0.384 / 0.384 | 0.595 / 0.394 / 0.394 / 0.394 | 0.6, see doc/boot_switch.md |
| charge through the junction (fC) | 0.15 / −0.002 / −0.001 / −0.0001 | 2.59 / 0.08 / 0.03 / 0.01 | −0.001 / −0.003 / −0.001 / −0.0002 | |
| Cb when en rises (V) | 7e-9 / 1.80 | 6e-9 / 1.62 | 8e-9 / 1.98 | |
| Ci when en rises (V) | 1e-9 / 1.15 | 4e-10 / 1.02 | 2e-9 / 1.31 | |

The Cb and Ci rows are printed by the first two runs only. The restart's stress is judged from the end of the run from power-down, so its full-scale sample is judged too.

- The power-up run starts every capacitor empty, and the bench prints them so at the instant en starts to rise (design review, case R2.2). Its cycles are counted from the start of the ramp, 2.6 periods before vdd is up.
- The run after the burst starts with Ci holding 1.0 to 1.3 V of the burst, which the preset empties (case R2.1). Its bootstrap capacitors are full, because the charge devices keep them full in power-down.
- In both runs the common mode is within 1 % two to three cycles after the preset falls. The size report predicts the preset in cycle 4 and the common mode in cycle 4 at tt; the bench has the preset a cycle later in the power-up run, whose bias starts on a rising supply, and the refresh takes two cycles more, because the size report does not count what the clock wiring couples into the refresh nodes (design review, case SU1).
- checks/startup.tcl's cycle counts were set once against a second reading of the same waveforms, interpolated with NumPy outside the project (the tt deck of commit 4baf68f, run by hand): 4 and 1 cycles for the bootstrap capacitors, 7 and 6 for the common mode, as the bench printed. An earlier reading that took a phantom edge before the first fall of p2 gave 8, and showed that the first sample must be the first real edge.
- On the schematic at tt (`signoff sim ... startup --corner tt --schematic` on the tree of commit cd06c83) the first two runs give 4 and 1, and 5 and 3 cycles, and the three runs a stress of 1.0731, 1.1259 and 1.0730 VDD. The second is over the row: as en falls in the middle of p2 the latches' small inverters push ok, q2 and q3 over vdd through their own gate-drain capacitance (design review, case SU3). The extracted stage, which the row judges, holds at 1.074.

## Open points

- The hand row misses at 49.0 % on ln(step/error) alone (Hand bench). It stands in signoff/pending. Of the other rows the DC gain comes nearest to the 25 %, at 24.8 %.
- Active current and area miss their stretch rows: 189.6 uA against 150 and 94,083 um² against 50,000.
- At the slow, cold crossings startup_cm misses (9 to 11 cycles, the refresh switches, case SU19) and our own deadstart row misses (doc/crossings.md). signoff/pending names them. The settle row holds there, with the capacitors high at 0.054 % for a +FS step and 0.070 % for a −FS step followed in p2 by the next +FS input, and so does our own burst row, which runs twelve alternating full-scale samples with the clocks as in the loop (doc/crossings.md).
- The power-up run's junction forward bias peaks at 0.596 V at ff_cold, while vdd is under 0.9 V and the logic has not resolved (case SU17).
- The schematic view of the startup bench overstresses as en falls in the middle of p2 (case SU3).
- The thd and noise benches are not built (signoff/pending).
- The summing nodes of the two halves couple by 0.78 pF in the array, which lowers the feedback factor from 0.517 to 0.434.
- Inside the op-amp the ibias pin net has 31 fF to the p1 pin net, which the stage drives from p1cm, and 31 fF to en (the extracted op-amp of the CI run of commit bac19c8). p1cm's edges at each phase boundary kick the bias alike for steps of either sign. It was not traced further.

## Hand bench

The hand bench sets every hand figure of the size report against ngspice on the extracted stage at tt (design review DR3). signoff runs checks/hand.tcl as the bench's command. It reads the hand figures from build/sky130/predicted.tcl, runs three transients and one DC sweep, and prints for each row its error against ngspice in percent, 100·|hand − ngspice|/|ngspice|, and the largest as max_error_pct. A figure that ngspice does not print, or prints as no finite number, stops the command with an error, and so does any ngspice error. The extracted netlist renumbers its devices, so each device is found by its model, gate and channel nets, as in the deadstart bench. Inner nets are reached by their flat names (xdut.sump, xdut.xamp_ctl).

| run | deck | rows |
|---|---|---|
| settle | the settle bench | gm of each op-amp group, slew time, ln(step/error), active current |
| clocked | its own: vcm steps by 50 mV in period 8, then one sample with vinp at VDD and vinn at 0 | CMFB refresh contraction, Ron, Vgs_boot and the Cb charge time constant of S1 |
| gain | its own: operating points with p2 and p2d high and p1 and p1d low | DC gain |
| standby | the standby bench | current of every standby path |

The choices made in the comparison:

- A group's gm is the mean of its devices, each summed over its fingers and averaged over the clock period before the step.
- The DC gain is compared as a ratio, not in dB as the gain row reads it, because 25 % of a figure in dB would pass a gain 13 times off. The gain run drives the summing nodes, which are the op-amp's inputs, from the bench at vcmx plus and minus half of a differential drive, and a servo sets that drive so that the differential output meets its set-point. A second servo holds the output common mode at vcm through the CMFB's control node, as ctl = nbias + 10·(output common mode − vcm), held between the rails, since an unbounded servo gave the solver an operating point with ctl near −10 V. The last preset latch is held at vdd, because static clocks leave the latches floating, and the solver starts from outputs at vcm, because the op-amp also has an operating point with every branch off (review after the op-amp, case R3.1). The gain is the change of the output over the change of the input between the set-points of ±0.1 V, and the run also prints it between ±0.05 V. The settle transient cannot give this figure, because the op-amp's input moves by about 4 uV there, under its resolution at reltol 1e-4.
- The slew time runs from the rise of p2 to the first fall of ngspice's error to the size report's handover fraction (19.5 % of the step). It is held to the size report's handover instant, which counts p2d's delay, the switches' RC and the kick. The first fall is taken, because an overshoot that climbs past the fraction would fall through it again after the slewing has ended.
- ln(step/error) is taken where the settle deck's error last falls to 1 % of the step, so ngspice's figure is ln 100. That instant lies furthest from the slewing and from the overshoot's peak and still carries 9 mV of differential output. The hand error there is size::step_error on the size report's step response, rebuilt by size::step_response from the report's figures at tt (step, kick, slew rate, 1/wc, p2, the driver's cut-off swing and the lead), so the bench and the sizer use one model.
- The refresh contraction is the ratio of successive changes of the output common mode, read at the end of p2, so it does not depend on the level that the common mode settles to.
- Ron is the drop across S1 over a current of 100 uA drawn through it late in the sample's p1d, about 10 mV as in the ron bench. The current is drawn out of botp, whose input is at VDD, and pushed into botn, whose input is at 0, so both plates stay between the rails. The bench first read 1/gds of main's fingers at Vds near zero, which came out about 15 % under the drop over the current (a 3 um finger at tt, in a scratch operating point), so that row judged the method as much as the hand model, and it was dropped.
- The hand active current is the op-amp's supply and the refill of the four bootstrapped switches' boosted nodes.
- Standby paths under 10 pA in both the hand model and ngspice are printed and not judged. This is a hundred times ngspice's abstol, and the hand model takes the clocks low.

The standby hand model is size/standby.tcl. With en low every bias line, clock gate and latch sits at a rail, so each path from vdd or ibias to vss runs through devices that are off. The model lists these paths by device and solves each stack in weak inversion, with the body effect of each device's source and the drain-induced barrier lowering of each device's drain. Minimum-length devices take the kit's off-current table at the nearest of its finger widths, 0.5 to 4 um. The table holds the off current at |Vds| = VDD and VDD/2 and the slope of its logarithm between the two, 2.5 to 2.7 /V for PMOS fingers of 1 to 4 um at tt and 0.8 to 1.0 /V for NMOS. size/characterise.tcl writes it apart from the device tables, whose widths of 0.5 to 3 um the sizer's nearest-width lookup keeps, so the sizes do not move. Longer devices take the saturation tables. Without barrier lowering two equal devices in series draw half of what one alone draws (tests/standby.test), where summing both would count the current four times over. With it the lower device sees only the middle node across it, and the stack draws far less.

Figures from the same CI run of commit bac19c8, extracted, at tt:

| row | hand | ngspice | error (%) |
|---|---|---|---|
| gm, input (uS) | 174.0 | 167.5 | 3.8 |
| gm, ncas (uS) | 172.6 | 184.4 | 6.4 |
| gm, pcas (uS) | 174.8 | 203.3 | 14.0 |
| gm, driver (uS) | 844.6 | 769.0 | 9.8 |
| gm, sink (uS) | 203.7 | 205.1 | 0.7 |
| gm, top (uS) | 98.6 | 104.8 | 6.0 |
| gm, load (uS) | 482.4 | 470.7 | 2.5 |
| gm, tail (uS) | 197.2 | 194.4 | 1.4 |
| DC gain (V/V) | 237,110 | 315,100 | 24.8 |
| Ron at vin = 0 (ohm) | 88.2 | 93.1 | 5.2 |
| Ron at vin = VDD (ohm) | 94.3 | 96.4 | 2.3 |
| Vgs_boot at vin = 0 (V) | 1.737 | 1.662 | 4.5 |
| Vgs_boot at vin = VDD (V) | 1.648 | 1.597 | 3.2 |
| Cb charge time constant (ns) | 2.835 | 2.851 | 0.6 |
| slew time to the handover (ns) | 61.8 | 60.3 | 2.5 |
| ln(step/error) at 114.6 ns | 2.35 | 4.61 | 49.0 |
| CMFB refresh contraction | 0.333 | 0.309 | 7.7 |
| standby, boot switches' inverters (nA) | 1.699 | 1.687 | 0.7 |
| standby, boot switches' connect devices (nA) | 1.699 | 1.686 | 0.7 |
| standby, clock drivers (nA) | 1.823 | 1.811 | 0.7 |
| standby, ready inverters (nA) | 0.427 | 0.422 | 1.2 |
| standby, latch outputs (nA) | 1.274 | 1.265 | 0.7 |
| standby, preset NOR (nA) | 0.183 | 0.170 | 7.6 |
| standby, preset buffers (nA) | 0.459 | 0.454 | 1.0 |
| standby, run NOR (nA) | 0.195 | 0.185 | 5.0 |
| standby, CMFB clock gate (nA) | 0.425 | 0.422 | 0.7 |
| standby, op-amp enable inverters (nA) | 0.427 | 0.422 | 1.2 |
| standby, ibias pin switch (nA) | 0.912 | 0.905 | 0.8 |
| active current (uA) | 182.6 | 189.6 | 3.7 |
| max_error_pct | | | 49.0 |

The eight standby paths under 10 pA are printed and not judged. The first runs of the bench, on the working tree of commit 0851db2 with predictions from a scratch folder, gave 73.3 % from the DC gain, before the gain model read each mirror's gds at its own drain voltage (doc/opamp.md), and 20.3 % for ln(step/error), before the refresh capacitor grew.

The bench took 7.5 minutes in that run, after the extraction, with one ngspice run at a time and every bench of the run sharing 8 cores. Each figure was checked once against a change of method:

- The gain between the set-points of ±0.05 V is 315,244 against 315,101 between ±0.1 V. The same deck of the signoff run of commit a2a2697, run outside signoff at reltol 1e-4, gave 285,281 for that op-amp against 285,237 in signoff, and between ±0.36 V 283,095.
- Ron with a probe of 50 uA is 92.7 and 96.4 ohm against 93.1 and 96.4 ohm (the clocked deck of the signoff run of commit a2a2697, changed and run by hand).

The hand row is missed by ln(step/error) alone. In the extracted settle transient at tt (the hand bench's settle deck of commit 4baf68f, run by hand with the error written out) the output crosses zero 75 ns after p2 rises and overshoots by 10.2 % at 91 ns, then falls to 0.75 % by 120 ns. The step model crosses at 82 ns and peaks at 10.7 % only at 108 ns, so at the 1 % instant it still holds 6.2 % of the step. The later peak comes from the time that the model gives the cut-off driver's gate to climb back, 26 ns against about 16 ns seen. With the refresh capacitor at a quarter of the sense capacitor the stage peaked later, and the same model met the row at 20.3 %. The row is not eased, and the model's recovery time is left to the op-amp's note.
