# Op-amp

The op-amp of the stage is a fully differential two-stage amplifier: a PMOS-input folded-cascode first stage, NMOS common-source second stages with PMOS current-source loads, and Miller compensation through a nulling device and a MIM capacitor on each side. The output common mode is held by a switched-capacitor CMFB, and the whole bias block is powered down from a single enable gate. The stage it serves is the higher-order SC integrator of the mixed CT/DT modulator (A 102-dB-SNR mixed CT/DT sigma-delta ADC with capacitor digital self-calibration for RC spread compensation, section 3.2).

The cell is `opamp`. Its schematic is written by size/netlist.tcl from the sizes that size/opamp.tcl computes, and the layout is drawn by layout/leaf/sky130/opamp_half.tcl, layout/leaf/sky130/row.tcl and layout/opamp.tcl.

| port | direction | function |
|---|---|---|
| inp, inn | input | summing nodes, held near vcmx |
| outp, outn | output | outputs, 0.2 to 0.8 VDD each |
| vcm | input | output common mode, VDD/2 |
| p1, p1b, p2, p2b | input | CMFB phases and their complements; the stage gates p2 with en and p1 with the end of its preset |
| preset, presetb | input | preset and its complement, high from en rising until the stage's last latch takes ready, so it falls once the bias has started |
| en | input | high: active; low: power-down |
| ibias | input | 2.5 uA into the pin from a PMOS mirror; the pin is opened in power-down |
| vdd, vss | supply | 1.8 V on SKY130 |

## Circuit

Every device of a half appears once for p and once for n. The input pair drains into fold_p and fold_n, so a rising inp raises outp.

| device | kind | connection | role |
|---|---|---|---|
| tail | PMOS, L 2 | vdd to tail, gate vbp | I_tail |
| input_p, input_n | PMOS, L 1, n-well on tail | tail to fold, gates inp and inn | input pair |
| sink | NMOS, L 2 | fold to vss, gate nbias | I_tail each |
| ncas | NMOS, L 0.5 | fold to o1, gate vbnc | folded branch |
| top | PMOS, L 2 | vdd to top, gate vbt | I_tail/2 each at balance |
| pcas | PMOS, L 0.5 | top to o1, gate vbpc | cascode of the top load |
| driver | NMOS, L 0.5 | out to vss, gate o1 | second stage |
| load | PMOS, L 2 | supply to out, gate vbp | second-stage load |
| cut | PMOS, L 0.15 | vdd to supply, gate preset | cuts the load in the preset |
| null | NMOS, L 0.15 | o1 to comp, gate vbnull | nulling resistor in triode |
| null_source | PMOS, L 2 | vdd to vbnull, gate vbp | half of ibias into the replica stack |
| null_diode | NMOS diode, L 0.15 | vbnull over null_mid | replica of the nulling device |
| null_level | NMOS diode, L 0.5 | null_mid | at the driver's current density, so null_mid sits at o1's level |
| null_off | NMOS | vbnull to vss, gate off | power-down of vbnull |
| comp_cap | MIM | comp (top plate) to out | Cc |
| sense_cap | MIM | ctl (top plate) to out | CMFB sense |
| refresh_cap | MIM | refresh (top plate) to sample | CMFB refresh |
| out_n, out_p | transmission gate | out to sample on p1 | refresh capacitor on the output |
| vcm_n, vcm_p | transmission gate | vcm to sample on p2 | refresh capacitor on vcm |
| ctl_sw, ctl_swp | transmission gate, NMOS 1/0.15 and PMOS 2/0.15 | refresh to ctl on p1 | |
| ref_sw | NMOS | refresh to nbias on p2 | |
| cmfb | NMOS, L 2 | vbt to vss, gate ctl | CMFB current, 4·ibias at ctl = nbias |
| top_sink | NMOS, L 2 | vbt to vss, gate nbias | fixed part of the top loads' current |
| top_diode | PMOS diode, L 2 | vbt | sets the top loads |
| bias_in | PMOS | ibias to nbias, gate off | opens the pin in power-down |
| bias_diode | NMOS diode, L 2 | nbias | reference of every NMOS mirror |
| vbp_sink, vbp_diode | NMOS, PMOS diode, L 2 | vbp | reference of every PMOS mirror |
| vbnc_source, vbnc_diode | PMOS, NMOS diode | vbnc | NMOS cascode gate |
| vbnc_cap | PMOS, 8/3 um | gate on vbnc, the rest on vdd | about 200 fF while vbnc is near vss, which holds it while the bias starts |
| ready_up, ready_down | PMOS, NMOS, L 2 | ready between them, gates vbp and nbias | replica that raises ready once vbp delivers twice what nbias sinks, for the stage's preset |
| ready_off | NMOS | ready to vss, gate off | holds ready low in power-down |
| vbpc_sink, vbpc_diode | NMOS, PMOS diode | vbpc | PMOS cascode gate |
| clamp | NMOS | o1 to vss, gate preset | turns the driver off in the preset |
| o1_off | NMOS | o1 to vss, gate off | turns the driver off in power-down |
| hold_n, hold_p | transmission gate | out to vcm on preset | holds the outputs during the preset |
| ctl_preset | NMOS | ctl to nbias, gate preset | presets the CMFB |
| off_n, off_p, on_n, on_p | inverters | off = NOT en, on = NOT off | the enable gate |
| bias_off, vbnc_off, ctl_off | NMOS | line to vss, gate off | power-down of the NMOS lines |
| vbp_off, vbpc_off, top_off | PMOS | line to vdd, gate on | power-down of the PMOS lines |

## Operation

During the integration phase the first stage steers the tail current between the folds, and the folded branches drive o1p and o1n, which the NMOS drivers follow with gain. Each Cc closes the Miller loop from its output back to o1 through the nulling device, which sits on the o1 side so that its channel stays near the driver's gate voltage. Its gate is on vbnull, which the replica stack sets to the driver's gate voltage plus the replica's own Vgs, so the device sees the replica's overdrive and its resistance follows 1/gm2 over the corners. At ss, −40 C and 1.62 V the stack would need more than the supply, so null_source leaves saturation and vbnull rises to within 20 mV of vdd, the most that the device can get there.

The CMFB senses the output common mode on ctl through the two sense capacitors. Each refresh capacitor is charged to vcm − nbias during p2 and placed between its output and ctl during p1, so ctl sits at nbias when the outputs are at vcm. The switch from each refresh node to ctl is a transmission gate, because after a full-scale sample the high output's refresh node sits about 0.5 V over ctl, where an NMOS alone does not conduct at ss, −40 C and 1.62 V (design review, case SU22). The cmfb device on ctl adds to the fixed top_sink current in the top loads' diode, so a rising common mode raises the top loads' current, raises o1 and turns the drivers harder on. The loop runs through both stages and is negative.

The stage holds the preset from en rising until its last latch takes ready (doc/stage.md), so the preset falls once the bias has started (design review, case O11). The size report of `make` at commit cd06c83 puts the slowest bias line's start at 625 to 1032 ns and the preset's fall in cycle 4 or 5. ctl is tied to nbias and the outputs to vcm, o1 is pulled to vss and cut opens each load's source, so the output stage carries nothing and the outputs sit at vcm. The sense capacitors then hold vcm − nbias, and Ci is emptied of the charge that the last burst left on it (second review of the plan, case 1). At release the loads' sources return to vdd, which lifts vbp by about 0.2 V for part of the first cycle, and o1 rises with the outputs through Cc until the drivers take the loads' current. Each refresh keeps 0.33 of a stored error (the same report).

With en low, off is high and on is low. nbias, vbnc, vbnull, ctl and both o1 nodes are pulled to vss, vbp, vbpc and vbt are pulled to vdd, and bias_in opens the ibias pin. Every branch hangs off those lines, so no DC path is left. o1 is pulled down because vbnull at vss leaves the nulling device off, and a floating o1 would keep its driver on after en falls, pulling the high output and, through Ci, the summing node under vss (design review, case SU23). With o1 at vss the outputs keep their last level until leakage moves them. The op-amp's clock and preset inputs are gated with en in the stage, so clocks that keep running draw nothing here.

bias_in is a PMOS because the pin must pass ibias at every corner. An NMOS with its gate at on, as first drawn, has its source at nbias (0.83 V at ss, −40 C, 1.62 V), where its threshold with body effect is about as large as its gate drive, and at that crossing the bench's current source drove the pin to 3.25 V (design review, case O10). With the PMOS the pin sits between 0.75 and 1.03 V at every corner and crossing.

## Departures from the plan

The plan left the CMFB's point of action, the preset's circuit and the pin switch open, and its slew expression proved too optimistic. What was built, and why:

- A switched-capacitor CMFB cannot act on the first stage directly, because every current source there reaches the outputs through two inverting stages, which makes the loop positive. It acts through the cmfb device and the top loads' diode, a current mirror that adds the missing inversion, so one loop sets both the first-stage and the output common mode. The refresh reference is nbias, and cmfb is a copy of the bias diode, so ctl = nbias when the currents balance.
- The preset cuts each load from vdd in its source instead of pulling the loads' gate line to vdd, which collapsed vbp at release (design review, case O1). A hold of o1 at a replica of the second stage, tried first, left the outputs 0.1 to 0.4 V from vcm (case O9).
- bias_in is a PMOS, because an NMOS pin switch starved the bias at ss, −40 C, 1.62 V (case O10).
- The slew model adds the kick of the feedback network and takes a fitted share of the bare slew rate (case O5), and Cc is held at the least value that the noise budget allows.
- The op-amp takes p1b, p2b and presetb from the stage, which makes them in its logic, rather than inverting its clocks itself.

## Sizing

size/opamp.tcl sizes the op-amp at ss_hot with the capacitors high, from gm/Id tables that size/characterise.tcl reads from the kit's models at L = 0.5, 1 and 2 um and at two drain voltages (0.25 V and VDD/2). The groups run at fixed gm/Id at ss_hot: the input pair, the cascodes and the second stage at 14, the mirrors at 8.

- Feedback factor beta = Ci/(Ci + Cs + Cp) = 0.517, with Cs = 3.46 pF from the noise floor, Ci = Cs/a1 and Cp = 0.3 pF.
- The loop crosses over at omega_c = beta·gm1/Cc, and the second pole p2 = gm2·Cc/(C1·C2 + Cc(C1 + C2)) is held at 2.7·omega_c, which sets gm2.
- When p2 starts, the input step on Cs first kicks each output the wrong way through the capacitive divider, by k = Ci/(Ci + CL)·Cs/(Cs + Cp + Ci·CL/(Ci + CL)) of the input step (0.70). The output travels (a1 + k) times the step.
- Each output slews at s·min(I_tail/(2·Cc), I2/(CLeff + Cc)) with s = 0.5, until the error left is SR/omega_c, and then follows the two-pole response. The share s comes from a step study of an earlier sizing, whose slow output slewed at 0.54 (tt) to 0.61 (ss_hot) of the bare expression, because the class-A second stage holds it back while the CMFB pulls the common mode along. On the final sizes it slews at 0.35 to 0.43 of it (Results).
- The error at the fall of p2 must be at most 0.08 %, the spec's 0.1 % with a margin of 25 %. For each Cc on a grid of squares from 8 to 25 um, the least tail current that meets it is found by bisection, and the Cc with the least supply current is kept.
- The op-amp's in-band thermal noise, 2kT·gamma·F·beta·((Cs + Cp)/Cs)²/(Cc·OSR) with F = 1 + (gm_sink + gm_top)/gm_input, may take half of the noise budget as power, which sets the least Cc on the grid. Flicker noise is not counted. The input pair's flicker noise reaches the stage's input as an offset does, because this integrator does not cancel it, and only the noise bench, not built yet, will measure it.
- Rz is sized for gm2·Rz = 1 at ss_hot, which puts the zero at infinity (The nulling device).
- vcmx is the highest level on a 10 mV grid that leaves the tail its saturation voltage, 2/(gm/Id), and 0.1 V at both ss_hot and ff_cold: 0.31 V.
- The cascode gates put the fold node 0.1 V over the sink's saturation voltage and the top load's drain 0.1 V under vdd less its own. A bias diode that would fall under 0.42 um runs at more current instead (vbnc: 2.9·ibias).
- cut drops at most 5 mV at the second stage's current at ss_hot.

The stage issue changed three of these inputs, after the extracted stage missed the settle row at 0.43 % (design review, cases ST9 and ST10):

- Cp is 1.8 pF, the extracted stage's 0.24 pF from each summing node and Cs top plate to fixed nets plus twice the 0.78 pF that couples them to the other half's. beta falls to 0.434.
- Each output carries 0.82 pF of extracted wiring besides the spec's load: 0.56 pF to vss, 0.12 pF to the driven Cs bottom plates and twice the 0.07 pF to the other output.
- The error target is a third of the spec's 0.1 %, not 0.08 %, because the hand model has no overshoot after slewing and the extracted stage overshoots by 12 % at ss_hot.
- The noise share stays at half of the budget's power, but with the larger Cp it sets the least Cc at 897 fF.
- The op-amp is designed with the stage's switches in series with Cs, (R_S3 + R_S4)·Cs = 1.18 ns at ss_hot, taken from the linear settling window.

With these the tail carries 19.1 uA, each second stage 50.8 uA and the op-amp 169.5 uA in all (make at commit 10be2c7, build/sky130/size_report.txt):

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| input | 53.83 | 1.0 | 14 |
| tail | 27.755 | 2.0 | 7 |
| sink | 7.31 | 2.0 | 2 |
| ncas | 3.655 | 0.5 | 1 |
| top | 13.88 | 2.0 | 4 |
| pcas | 27.825 | 0.5 | 7 |
| driver | 19.475 | 0.5 | 5 |
| load | 73.91 | 2.0 | 19 |
| null | 1.46 | 0.15 | 1 |
| comp_cap | 20.0 x 20.0 | | 812 fF at tt |

### Step response, gain and refresh, revised with the start-up work

The hand bench holds every hand figure to ngspice within 25 % at tt (doc/stage.md, "Hand bench"). Its first run, on the sizing above, read the slew time 70 % and ln(step/error) 40 % off, and the DC gain 66 % off. A study of the extracted settle transient at tt, ss_hot and ff_cold (scratch copies of the settle deck with the outputs, o1 and the branch currents written out) showed where the step model departed:

| part of the model | model before | extracted stage |
|---|---|---|
| kick | 0.52 of the input step, the output wiring left out of the divider, recovered at half the slew rate | about 0.28, and the side kicked upward is pulled back by its own driver at once |
| slewing | 0.5 of slew_rate | 0.66, 0.65 and 0.69 of slew_rate at tt, ss_hot and ff_cold |
| handover | the loop starts from rest at SR/wc | the output keeps its velocity and crosses zero |
| after the crossing | no overshoot | 9.8, 11.0 and 10.6 %, peaking 103 to 110 ns after p2 rises |

The slewing is slower than slew_rate because nbias sags by 50 to 60 mV on every p2, a p2 with zero input included, so the fold sinks drop from 18.9 to 11.4 uA, and the CMFB cuts the top loads from 11.8 to 6.0 uA as the output common mode dips. The overshoot comes from the rising output's driver, which is cut off at the end of the slew (49 to 0.6 uA at tt) and takes time to come back while that output keeps rising.

size/opamp.tcl now models the step as follows:

- The kick comes when S3 moves the Cs bottom plate, p2d's delay and the switches' RC after p2, with the output wiring in the divider (0.405 of the input step at tt), and costs jump/(2·SR).
- Both outputs slew at slew_share = 0.65 of slew_rate, the share measured at the sizing corner, until the error is the slew rate over wc.
- The two-pole loop takes over with the slewing velocity and crosses zero. The driver's gate climbs back its swing from two decades under its operating density (read from the kit's table) on a first-stage current that grows with the error, which takes t = sqrt(2·swing/(wc·v)), and the overshoot on the difference is v·t/4. From that peak the loop settles as from a step.

The target stays a third of the specification's 0.1 %, now as margin. With the model the op-amp grows from 169.5 to 175.4 uA by hand (tail 19.8 uA, each second stage 53.0 uA), and Cc stayed at 20 x 20 um, which the noise budget set then. Against the extracted settle transient on this sizing, before the refresh capacitor grew (the same scratch decks), the slew time is 61.0 against 64.2 ns at tt, 56.3 against 60.4 ns at ss_hot and 69.3 against 68.2 ns at ff_cold, and ln(step/error) where ngspice's error is 1 % is 3.67 against 4.61, 3.65 against 4.61 and 3.93 against 4.61. At the fall of p2 the model is about 8 times pessimistic at ss_hot (0.033 against 0.0040 %). With the refresh capacitor at twice the sense capacitor the stage peaks earlier, 10.2 % at 91 ns after p2 rises against the model's 10.7 % at 108 ns, and the hand bench of the signoff run of commit a2a2697 gives the slew time within 2.2 % but ln(step/error) 39.6 % off (2.78 against 4.61), which misses the hand row. The model's time for the cut-off driver to come back, 26 ns at tt against about 16 ns seen, sets the late peak.

The DC gain of the hand model read every mirror's gds at |Vds| = 0.25 V. In the stage the output loads sit at vcm, where ngspice gives 0.85 uS against 14.4 uS by hand. Each mirror's gds is now read at its own drain voltage, between the tables' 0.25 V and VDD/2 columns: the fold sinks and top loads a saturation voltage and the headroom from their rail, the tail under the input pair's source and the output loads at vcm. The hand gain at tt rises from 97.6 to 107.5 dB, and no size moves.

The CMFB refresh capacitor was a quarter of the sense capacitor. The refresh keeps Csense/(Csense + Crefresh) of the common mode's error each cycle, and after the preset it must remove what its switches and the clock wiring inject into the sense capacitors, which put the settled output common mode 105 mV above vcm in the extracted stage at tt. At 0.8 a cycle that took the startup_cm row to 14 and 15 cycles (design review, case SU1). The refresh capacitor is now twice the sense capacitor, 9.86 x 9.86 um, and keeps 0.33 of the error a cycle.

The signoff run of commit a2a2697, on the op-amp revised with the start-up work, gives a gain of 80.6, 87.3 and 78.2 dB at tt, ss_hot and ff_cold after extraction and the deadstart row at 7.4, 8.7 and 6.8 %. Every one of the 30 offset seeds runs, from 0.043 to 5.16 mV, one over the stretch row's 5 mV. The DC gain that the hand bench measures at DC operating points of the extracted stage is 285,000 (109 dB) at tt, and the openloop bench's transient reads 80.6 dB there; the openloop deck's input moves by microvolts between its set-points, and the two figures were not reconciled. The Results below are from the earlier sizing. The signoff run of commit 10be2c7 gives a gain of 91.2, 91.1 and 89.7 dB at tt, ss_hot and ff_cold after extraction, 170.1 uA into vdd and ibias at tt in the openloop bench, an output common mode 75 mV over vcm at tt, and the deadstart row at 7.8, 9.0 and 7.2 %. The offset runs from 0.0013 to 5.09 mV over 29 seeds, one over the stretch row's 5 mV, and seed 8 stops with a time step too small on the −setpoint ramp, so signoff prints that row as not measured. signoff/pending cannot hold it, because its lock takes only the locked rows. An intermediate sizing that gave the op-amp 0.7 of the noise budget's power (commit 0535617) needed 161.8 uA by hand, settled better at every crossing and ran every seed, but it loosened the sizer's own noise target from 17.7 to 20.9 uV, and was not kept.

Sizes of the earlier sizing (make at commit 6c7adab, build/sky130/size_report.txt):

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| input | 31.68 | 1.0 | 8 |
| tail | 16.35 | 2.0 | 5 |
| sink | 4.31 | 2.0 | 2 |
| ncas | 2.155 | 0.5 | 1 |
| top | 8.175 | 2.0 | 3 |
| pcas | 16.4 | 0.5 | 5 |
| driver | 16.0 | 0.5 | 4 |
| load | 60.8 | 2.0 | 16 |
| cut | 35.685 | 0.15 | 9 |
| null | 1.2 | 0.15 | 1 |
| cmfb | 3.835 | 2.0 | 1 |
| top_diode | 18.2 | 2.0 | 5 |
| comp_cap | 15.5 x 15.5 | | 490 fF at tt |
| sense_cap | 6.925 x 6.925 | | 100 fF at tt |
| refresh_cap | 3.39 x 3.39 | | |

The currents follow from the mirrors: ibias 2.5 uA, tail 11.2 uA, each second stage 41.8 uA, and 133.3 uA into vdd and ibias in all.

## The nulling device

With its gate at vdd the nulling device did not follow gm2. By hand it had gm2·Rz of 0.65 at ff_cold and 2.5 at ss_hot, and at ss, −40 C and 1.62 V it hardly conducted: its source sits at o1, one driver threshold up, and its own threshold with the body effect is another 0.81 V, which left it 55 mV of overdrive by hand. ngspice gives 35 kΩ there for the 1.52/0.15 um device, a gm2·Rz of about 34. Cc was all but cut off, the loops crossed over at 50 to 110 MHz, both loops of p1 with no margin, and the stage oscillated in p1 (The loop bench, and doc/crossings.md).

The gate now takes vbnull from a replica stack. null_level, a diode at the driver's current density, holds null_mid at the driver's gate voltage, and null_diode, a diode of the nulling device's length and the least width, carries half of ibias on top of it. The nulling device, its source at o1, sees the replica's Vgs with the same body effect. In the EKV model the channel conductance at Vds = 0 is n times the saturated gm at the same gate voltage, at any inversion level, so

    Rz = (W/L)_replica / ((W/L)_null · n · gm_replica)

with gm_replica read from the driver's table at the replica's current per square and n the slope factor. The device is sized for gm2·Rz = 1 at ss_hot, which puts the zero at infinity: 9.96/0.15 um in three fingers. It adds half its gate and a junction, about 11 fF, to C1, which the sizer now counts. The stack draws 1.25 uA.

No bias takes the gate above vdd. At ss, −40 C and 1.62 V the stack would need more, null_source leaves saturation and vbnull sits within 20 mV of vdd, so there the device's width sets Rz. Elsewhere the stack stays under 1.56 V.

Figures of the device alone, with its replica stack fed from a PMOS diode at ibias and the driver at its current (a scratch deck of the sizes of commit 519583a, run by hand; the hand figures are the size report's):

| corner or crossing | vbnull (V) | Rz, hand (ohm) | Rz, ngspice (ohm) | gm2·Rz, ngspice |
|---|---|---|---|---|
| tt | 1.558 | 1189 | 1001 | 0.84 |
| ss_hot | 1.536 | 1338 | 1355 | 1.01 |
| ff_cold | 1.543 | 1033 | 1510 | 1.49 |
| ss_cold | 1.601 | | 4296 | 4.15 |
| ff_hot_low | 1.380 | | 2605 | 1.98 |

The hand Rz is 32 % low at ff_cold, a listed miss of the tests (opamp-11.8), and within 25 % at tt and ss_hot. At ss_hot the stack's source already leaves saturation and carries 0.82 uA of its 1.25 uA.

With the device's capacitance on o1 the least supply current comes at a larger Cc, 21 x 21 um, above the 897 fF that the noise budget asks, so the noise budget no longer sets it. The tail carries 21.8 uA, each second stage 53.4 uA and the op-amp 181.4 uA by hand (make at commit 519583a).

The size report also gives the hold phase's margin. In p1 Ci alone feeds back, over 1.02 pF on the summing node: its 0.24 pF to fixed nets and the 0.78 pF that couples it to the other half's Cs top plate, which S2 holds at vcmx, counted once. The feedback factor rises to 0.80 and the crossover to 24.7 MHz at tt, and each output also carries its refresh capacitor, joined to ctl. The hand margin is 61.4, 64.4 and 56.8 degrees at tt, ss_hot and ff_cold. size.tcl holds it to at least 45 degrees, the usual margin of a loop, because the hold phase has no settling budget.

## Results

Hand figures come from the size report, and the schematic and extracted figures from the openloop bench (`signoff sim ... --schematic` and `signoff run signoff/sc_integrator_sky130.toml`), all at commit 6c7adab. The crossover and phase margin come from a scratch deck outside the project: the op-amp's netlist with the CMFB replaced by an ideal continuous one (ctl = nbias + output common mode − vcm), its outputs loaded by 0.5 pF and by Ci in series with Cs + Cp, and the loop gain read at the far plate of Ci.

| figure | corner | hand | schematic | extracted |
|---|---|---|---|---|
| DC gain (dB) | tt | 97.6 | 111.3 | 111.3 |
| | ss_hot | 89.2 | 105.8 | 105.9 |
| | ff_cold | 106.7 | 113.6 | 112.8 |
| loop crossover (MHz) | tt | 15.1 | 13.7 | 13.0 |
| | ss_hot | 11.7 | 10.9 | 10.4 |
| | ff_cold | 21.1 | 18.9 | 17.7 |
| phase margin (deg) | tt | 67.2 | 65.9 | 63.8 |
| | ss_hot | 75.6 | 79.5 | 77.4 |
| | ff_cold | 60.9 | 59.1 | 56.9 |
| vdd and ibias current (uA) | tt | 133.3 | 129.3 | 129.3 |
| | ss_hot | 133.3 | 129.2 | 129.2 |
| | ff_cold | 133.3 | 128.2 | 128.2 |
| output common mode (V) | tt, vcm 0.90 | | 0.894 | 0.932 |
| | ss_hot, vcm 0.81 | | 0.812 | 0.845 |
| | ff_cold, vcm 0.99 | | 0.976 | 1.019 |
| ibias pin (V) | tt | | 0.868 | 0.868 |
| | ss_hot | | 0.822 | 0.822 |
| | ff_cold | | 0.947 | 0.947 |

The gain row (60 dB at tt, ss_hot and ff_cold after extraction) holds with more than 45 dB to spare. The DC gain of the hand model is 14 dB low at tt, because it reads gds from the tables at 0.25 V or VDD/2 rather than at each device's own drain voltage. The largest |Vgs| or |Vgd| in the bench is 1.0014 VDD (extracted, ff_cold).

The offset over the 30 fixed seeds at tt (stretch row, at most 5 mV) is printed by the same run: from 0.006 to 8.90 mV on the extracted netlist, with 2 of 30 seeds above 5 mV. The schematic netlist gives 0.45 to 10.85 mV with 9 seeds above. The seeds fall on other devices in the two netlists, so the two sets are two draws of the same spread. Each seed hands its draws to the devices in the order in which the netlist lists them, and the extracted netlist lists them in the order in which Magic finds them in the layout. Any change of the layout therefore draws every seed's offset afresh, even one that leaves every device's size alone, and only the spread carries over from one layout to the next. An estimate with equal mismatch coefficients for both device kinds puts the largest share on the fold sinks, whose gm is 1.16 times the input pair's and whose area is 8.6 um² each.

The hand figures were compared with the schematic openloop transient at tt once, by averaging each group's operating point over the null set-point (commit 6c7adab).

| group | hand gm (uS) | simulated gm (uS) | difference |
|---|---|---|---|
| input pair | 89.6 | 90.7 | −1.3 % |
| fold sink | 104.9 | 105.0 | −0.2 % |
| NMOS cascode | 88.9 | 92.4 | −3.8 % |
| top load | 50.8 | 53.2 | −4.6 % |
| PMOS cascode | 90.0 | 100.0 | −10.0 % |
| second stage | 660.8 | 614.6 | +7.5 % |
| second-stage load | 377.5 | 370.2 | +2.0 % |
| tail | 101.5 | 103.4 | −1.8 % |

The tail carries 11.29 uA against 11.23 uA by hand, and each second stage 38.9 uA against 41.8 uA. The folded branch carries 6.21 uA against 5.61 uA, because the CMFB has raised the top loads to balance the folds.

The slewing of the hand model was set against a step study on the same netlist (scratch deck outside the project, schematic netlist, ideal continuous CMFB, a step of 0.3 VDD on each side through Cs). The slow output slewed at 5.0, 3.6 and 5.1 V/us at tt, ss_hot and ff_cold against 5.7, 5.1 and 6.5 V/us by hand, and the fast output at 12 to 14 V/us. The differential error 195 ns after the step was 0.00025, 0.00047 and 0.00039 %, well inside the 0.08 % that size.tcl designs for. The hand model is therefore pessimistic for the differential output, which the settle row of the stage will judge.

## The openloop bench

benches/openloop.sp runs the op-amp clocked, with the CMFB running, one period of preset and then three set-points of the differential output: +0.2 VDD, 0 and −0.2 VDD, three periods each. An ideal servo in the bench sets the differential input to 0.5 times the distance of the output from its set-point, and holds both inputs at vcmx. The gain comes from the outer set-points, and the offset is the input at the null set-point, each averaged over the last period of its set-point. Each half of the swing also gives its own gain. If either half has the wrong sign, no gain is printed and the run fails, which happened at reltol 1e-5.

The input moves by about a microvolt between the set-points, so the deck sets reltol to 1e-7. On the extracted netlist of commit 0c04dd0 at tt the gain read 114.8 dB at 1e-6 and 112.9 dB at 1e-7, the check fired at 1e-5, and at 1e-8 the run stopped at the preset with a time step too small. At commit 6c7adab, halving the maximum step from 2 ns to 1 ns moved the extracted gain at tt from 111.290 to 111.303 dB, and left the offset of seed 13 at 8.8975 mV (design review DR13).

The servo now drives each input as a current into 100 Ω to ground, where it had a voltage source on each input. After the refresh capacitor grew to twice the sense capacitor (commit 4baf68f), the extracted run stopped with a time step too small on binn#branch at ss_hot and at seeds 2, 15, 21, 25 and 27 at tt. It always stopped at the end of a clock edge, where ngspice sets a breakpoint and takes a short first step. A voltage source on the input pair's gates (about 0.9 pF) carries C/h times what the outputs move between Newton iterations, passed on by the servo, and that current must converge to abstol (1e-13 A), so it failed at every cut of the step down to 2.5e-21 s. With a current source no source current is solved for, and the pole of 100 Ω with the gates, near 1.8 GHz, is far above the servo's loop. Tolerances, set-points and windows are unchanged. On the netlists of that signoff run, the gain at tt moved from 80.867 to 80.891 dB and the offset stayed at 2 nV. ss_hot (87.55 dB), ff_cold (78.55 dB) and the five seeds ran. A 1 kΩ source moved the gain at tt by 0.24 dB, because the resistance filters the servo's answer to the clock kicks, so it is kept at 100 Ω. On the netlists of the current layout, where the old bench also stopped at ff_cold and at 6 of its first 17 seeds, ss_hot with 15 seeds and ff_cold ran, and seeds 1 and 3 at ff_cold kept their offsets to 0.01 µV and their gains to 0.03 dB. In the signoff run of commit a2a2697 every corner and all 30 seeds at tt ran.

The signoff run at commit 6c7adab took 20.0 CPU minutes (4.1 minutes of wall time on 8 cores, shared with another simulation for part of the run), and a whole CI run on two cores went from 4.0 to 17.9 core-minutes with this bench (doc/ci_time.md).

## The deadstart bench

The review after the op-amp found an operating point with only the bias current flowing (design review, R3.1). benches/deadstart.sp looks for such a state in the two ways in which a chip can start with en high. In both runs preset stays low, so only the bias and the CMFB's own refresh can bring the branches up.

- The operating point is solved from the all-zero guess, with no nodeset, and the op-amp is then clocked for 30 periods.
- vdd ramps from 0 V to its value in 1 us with every node at 0 V, en tied to vdd, and the clocks, vcm and vcmx scaled with vdd. The op-amp is then clocked for 30 periods more.

The op-amp sits in the stage's network at zero input. Ci runs from each output to its summing node, Cs is moved by ideal switches of the bench between vcmx (p1) and the summing node (p2), and each summing node has 0.3 pF and each output 0.5 pF to ground. The switched Cs holds the summing nodes near vcmx, as S2 and S4 do in the stage. ibias comes from a source that gives its current only with 0.2 V of headroom, as the reference block's PMOS mirror would, so nothing enters the pin while vdd is low.

Each run prints, averaged over its last period, the tail current, each second stage's current and the vdd and ibias current, and the largest error of these four against the size report as branch_error_pct. It also prints biased_us, the end of the last period whose mean supply current was under 90 % of the final one. The first run prints the same currents, ctl and the outputs' common mode at its operating point. Our own row deadstart in signoff/sc_integrator_sky130.toml holds branch_error_pct to at most 10 % at tt, ss_hot and ff_cold after extraction, so a dead op-amp fails CI.

The extracted netlist numbers its devices and splits each into fingers, so the deck cannot name a device. It names each branch instead by the model, gate and channel nets of its device, and checks/branches.tcl, which signoff runs as the bench's command, finds every matching device in the netlist that the run simulates and sums their drain currents. The tail's five fingers summed on the extracted netlist give 11.296 uA at tt, and the schematic's single device with m = 5 gives 11.294 uA. Each second stage gives 38.834 uA extracted and 38.867 uA on the schematic.

Figures from `signoff sim signoff/sc_integrator_sky130.toml deadstart`, with and without `--schematic`, at commit d9249f3. The hand figures are the size report's.

| corner | netlist | operating point: second stage, supply (uA) | ctl at the operating point (mV) | after the all-zero guess: tail, second stage, supply (uA) | after the ramp: tail, second stage, supply (uA) | branch_error_pct | biased after (us), guess and ramp |
|---|---|---|---|---|---|---|---|
| hand | | | | 11.23, 41.76, 133.31 | 11.23, 41.76, 133.31 | | |
| tt | extracted | 0.00, 30.97 | 12.2 | 11.30, 38.83, 129.22 | 11.30, 38.84, 129.23 | 7.00 | 1.56, 1.17 |
| tt | schematic | 0.00, 30.97 | 10.7 | 11.29, 38.87, 129.28 | 11.30, 38.86, 129.29 | 6.93 | 1.56, 1.17 |
| ss_hot | extracted | 0.00, 30.49 | 6.4 | 11.10, 38.30, 129.14 | 11.10, 38.30, 129.15 | 8.29 | 1.95, 1.17 |
| ss_hot | schematic | 0.00, 30.49 | 27.6 | 11.10, 38.33, 129.19 | 11.10, 38.33, 129.21 | 8.22 | 1.95, 1.17 |
| ff_cold | extracted | 0.00, 31.35 | 0.7 | 11.46, 39.14, 128.16 | 11.46, 39.14, 128.17 | 6.28 | 1.56, 1.17 |
| ff_cold | schematic | 0.00, 31.35 | 0.5 | 11.46, 39.17, 128.22 | 11.46, 39.16, 128.23 | 6.22 | 1.56, 1.17 |
| limit | | | | | | 10 | |

- The operating point from the all-zero guess holds a dead second stage at every corner. ctl has no DC path, so it rests within a few tens of millivolts of vss, the cmfb device is off, the top loads starve, o1 falls and both outputs sit at VDD.
- The refresh lifts ctl as soon as the clocks run, and every branch conducts from the fifth clock period on (the sixth at ss_hot). After the ramp the branches conduct from the fourth period, the first that starts after vdd is up. Both starts end within 0.1 % of each other.
- We added no start-up path. The refresh already leaves the state, and a DC path on ctl would bleed the charge that the CMFB holds. The cmfb_refresh_stuck fault shows what the row catches: with the refresh switches to ctl held off, the op-amp stays in the dead state after the all-zero guess and the row reads 100 %.
- The largest |Vgs| or |Vgd| in the bench is 1.0997 VDD, at ss_hot after the all-zero guess (signoff run of commit 519583a), where nbias dips about 0.16 V under vss and p2 is against it on the refresh switches (a rerun of that deck with every pair over 1.75 V printed). On the op-amp of commit 3a4cbff the same run read 1.1138 VDD. No row judges the bench's stress, and the crossings stay at 1.07 VDD or under.

The row's margin is small for a bench that only looks for a dead state. The second stages run 6 to 8 % under the size report at the locked corners and 12 % under it at ss, −40 C, where the row misses (doc/crossings.md). The hand figures are ideal mirror ratios of ibias. In a scratch operating point at ss, −40 C, vbp_sink carries 2.39 uA at 0.32 V on its drain against the bias diode's 2.50 uA at 0.83 V, and each load carries 15.4 times vbp_diode's current, not 16.7, at 0.75 V across it against the diode's 1.30 V. A size report that takes each mirror at its own drain voltage would close that gap.

`signoff sim` of one corner took 11 s on the schematic and 39 s on the extracted netlist, extraction included (tt, commit d9249f3). The fault adds one more extraction and three runs to CI.

## The loop bench

benches/loop.sp puts the op-amp in the stage's networks with its clocks static and reads four loop gains by AC analysis: the differential loop and the common-mode loop, each in p2 (Ci, Cs to vcm and 1.8 pF on each summing node) and in p1 (Ci and 1.02 pF). Each output carries the spec's 0.5 pF and the stage's 0.82 pF of wiring. The differential loop is broken at the op-amp's inputs by a series source on each, and the common-mode loop at the gate of the CMFB's device, which checks/loop.tcl, signoff's command for the bench, moves onto a port of its own in the netlist that the run simulates. Each loop gain is −v(network side)/v(amplifier side), and its margin is 180 degrees plus its phase at the crossover, taken between −180 and 180. A phase over 0 there gives a negative margin. The servos that set the operating point reach the circuit through inductors of 1 TH, which leave every loop open across the sweep from 1 kHz to 2 GHz, and the CMFB's control servo is held between the rails, because from the all-off operating point it drove ctl volts under vss.

In the stage Cs comes back from vcmx in every p2 and pulls the summing nodes' common mode towards it. A common-mode conductance of two periods over the summing node's capacitance (84 kΩ) stands for that in the bench. Without it the path from the output common mode through Ci to the input pair's tail turns the open common-mode loop over below about 100 kHz, where the stage's own return acts. At the slow cold crossings that path still gives the open common-mode loop a slow pole in the right half plane, and its phase at 1 kHz reads about +86 degrees. The margin at the crossover, near 11 MHz, moved by less than 1.3 degrees when the conductance was made ten or a hundred times stronger (ss_cold, scratch runs of the deck). The command fails where a loop has less than 20 dB at 1 kHz, which an op-amp left off would show.

Our own row loop_margin holds every margin to at least 45 degrees at tt, ss_hot and ff_cold after extraction, and the crossings' file holds it there too. Figures from `signoff sim signoff/crossings_sky130.toml loop` and `signoff run signoff/sc_integrator_sky130.toml` on the tree of commit eb747bf, extracted (margin in degrees / crossover in MHz):

| corner or crossing | differential, p2 | common mode, p2 | differential, p1 | common mode, p1 |
|---|---|---|---|---|
| tt | 66.4 / 11.0 | 55.7 / 8.9 | 62.0 / 18.8 | 49.5 / 11.3 |
| ss_hot | 70.3 / 8.6 | 59.2 / 7.5 | 67.9 / 14.9 | 53.1 / 9.0 |
| ff_cold | 66.1 / 14.9 | 55.9 / 10.9 | 63.5 / 25.7 | 49.7 / 14.3 |
| ss_cold | 88.2 / 14.0 | 72.9 / 11.1 | 96.8 / 32.4 | 77.3 / 11.8 |
| ff_hot_low | 72.0 / 9.6 | 61.4 / 7.6 | 70.9 / 16.7 | 56.5 / 9.6 |
| ss_caps_low | 65.2 / 10.5 | 55.0 / 8.4 | 62.3 / 18.1 | 46.3 / 10.5 |
| ss_cold_caps_high | 91.3 / 12.8 | 75.8 / 10.6 | 100.9 / 30.5 | 80.4 / 11.3 |
| ff_caps_high | 71.5 / 12.3 | 60.5 / 9.8 | 69.5 / 21.3 | 56.5 / 12.3 |

The same deck on the op-amp with its nulling device's gate at vdd (the netlists of commit cd06c83, run with this bench's deck and command) gave at ss_cold −6.7 degrees at 108 MHz for the differential loop in p1, −23.5 degrees at 50 MHz for the common-mode loop in p1 and 26.6 degrees at 62 MHz for the differential loop in p2, and the same at ss_cold_caps_high. At ff_cold the common-mode loop in p1 had 44.9 degrees. At tt the margins were within 2 degrees of those above.

The common-mode loop in p1 has the least margin, 46.3 degrees at ss_caps_low. The hand margins of the differential loop are within 1 degree of the bench's at tt and within 7 degrees at ff_cold (Sizing), where the bench reads more, and the hand crossover is 22 % over the bench's at tt.

Each run of the bench takes about 10 s of one core, extraction included.

## Layout

Each half is one row of devices in groups from its outer edge inward: the substrate NMOS, the PMOS in the vdd n-well, and the input device in an n-well of its own on tail. A channel of metal2 tracks runs above the row, and the half's three MIM capacitors sit above the channel. The two halves are mirrored about the centre column, which holds every shared device in one row. One p+ ring on vss closes around the whole cell, and the ports are metal2 pins at the track ends. The cell was 338.8 x 50.8 um, 17,300 um² as signoff measures it, with 1,321 fF of extracted wiring (commit 6c7adab). With vbnc_cap and the ready replica in the centre column and ready's track on top of the channel it is 362.2 x 51.7 um, 18,824 um² (signoff's lvs item during the stage issue); ready is pinned on the left edge only, where the stage takes it. Resized for the stage (Sizing) it is 405.7 x 56.2 um (make at commit 10be2c7). With the CMFB's transmission gates and o1_off, and off on a full-width track between vss and vdd so that o1_off reaches it in the halves, it is 457.0 x 59.0 um (make at commit eb747bf). The input devices sit at the inner edge of each half, on either side of the centre column, so a gradient across the cell adds to the offset, which the seeds of the offset row do not show.

## Open points

- size::step_error decays from the overshoot peak with two_pole_error, which gives the envelope of an underdamped loop, sqrt(1 + (sigma/omega_d)^2) times the decay. That factor is 1.55 at tt, so the hand error jumps from 10.7 to about 16 % just after the peak. The jump is pessimistic for the sizing and adds to the late peak in the hand bench's ln(step/error) row (doc/stage.md, "Hand bench"). It was found in a last reading and not changed, because a change moves the sizing.
- The static output common mode sits where the top loads' current balances the folds, whatever the CMFB's gain (design review, case O2). It is within 20 mV of vcm on the schematic at every corner and crossing, but 29 to 35 mV above it after extraction at the locked corners and up to 66 mV above it at ss, −40 C (doc/crossings.md). The startup_cm row judges the common mode against its own settled value, so it is not at stake, but the upper end of the 0.2 to 0.8 VDD swing loses that much.
- The offset stretch row is missed at 2 of 30 seeds (extracted) and 9 of 30 (schematic).
- vcmx is set at ss_hot and ff_cold only, because the kit's tables hold only the three locked corners (design review, case O4). The openloop bench holds at every crossing on both views.
- The loop bench gives 66.2 degrees to the differential loop at ff_cold in p2 after extraction, over the 62.1 that size.tcl computes by hand. The common-mode loop is not modelled by hand, and in p1 it keeps 46 to 81 degrees over the corners and crossings.
- The hand nulling resistance is 32 % under ngspice at ff_cold (The nulling device).
- The openloop bench adds about 14 core-minutes to each CI run (doc/ci_time.md).
- The branch currents of the size report are ideal mirror ratios and read 6 to 12 % high (The deadstart bench).
