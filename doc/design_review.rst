Design review
=============

Before design work, the plan of the stage went to reviewers who had only the requirements and the plan. Each case below was worked through by hand or by simulation, and the plan was fixed. Later changes to the architecture were reviewed the same way, and their cases follow in their own tables. No case eased a limit.

Severity is *serious* where a binding row or the stress invariant fails, and *minor* where a margin, a cost or a measurement is at stake. Where the part that covers a case is not built yet, the last column names that part, and the case stays open in signoff/pending under that part's row.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A DC operating point in unity feedback puts the PMOS pair's inputs at vcm. The SKY130 pfet_01v8 has \|Vth\| near 1 V, so the tail needs about 1.9 V, above VDD, and the switched-capacitor CMFB node has no DC path.
     - serious
     - The openloop bench is a clocked transient with the CMFB running and a servo holding the inputs at vcmx, which size.tcl sets per kit.
     - The openloop bench in every signoff run: 111.3, 105.9 and 112.8 dB at tt, ss_hot and ff_cold on the extracted op-amp (signoff run at commit 3d95d41), with the inputs' common mode printed as input_cm_v (0.31 V). Tests openloop-inputs-at-vcmx, openloop-servo-sense and openloop-windows, and opamp-7.1 to opamp-7.3 of vcmx.
   * - DR2
     - The settling budget closed only at tt. The slew rate of each output is min(I_tail/(2·Cc), I2/(CLeff + Cc)), and at ss_hot tau grows 1.3 times, past the 25 % margin, so the error at the fall of p2 reaches 1.2 to 1.8e-3.
     - serious
     - size.tcl sizes at ss_hot with capacitors high, with that slew expression, the slew-to-linear handover and the two-pole response with p2 = gm2·Cc/(C1·C2 + Cc(C1 + C2)).
     - Op-amp part: tests opamp-3.3 and opamp-3.4 (the slew minimum with either term the lesser), opamp-4.1 to opamp-4.8 (kick, two-pole response, handover) and opamp-8.1 and opamp-8.2 (the ss_hot sizing). The step study of doc/opamp.md on the op-amp of commit 3d95d41 (differential error 0.00025 to 0.00047 % 195 ns after a full-scale step). The settle row at ss_hot comes with the stage.
   * - DR3
     - Hand figures that can never agree within 25 %: the end-of-phase error lies far below simulator resolution, a sum of W·Ioff counts both devices of a stack, and start-up cycle counts are small integers.
     - serious
     - Only linear, measurable quantities are compared (Ron at vin = 0 and VDD, the bootstrapped Vgs, the Cb charge time constant, gm, slew time, ln(step/error) at 1 to 5 %, standby per path with stacks solved, kT/C noise). The phase-end error and cycle counts are judged by their rows.
     - The hand bench in every signoff run, on the extracted stage at tt (doc/stage.md, "Hand bench"): gm of each group, DC gain, Ron and bootstrapped Vgs at vin = 0 and VDD, the Cb charge time constant, the slew time, ln(step/error) at the 1 % instant, the refresh contraction, the standby current of each path with its stacks solved, and the active current. In the signoff run of commit a2a2697 every row agrees within 20 % but ln(step/error), which misses at 39.6 % (2.78 by hand against 4.61), so the hand row stands in signoff/pending. Tests of the comparison in tests/hand.test and of the stack model in tests/standby.test.
   * - DR4
     - Four devices each hold the bias off with en low, so removing one leaves standby at a few nA and the bias_gate_removed fault is not caught.
     - serious
     - One enable gate carries en into the bias block and every power-down device hangs off it. The standby bench starts active, drops en and averages later cycles.
     - Op-amp part: one enable gate (off = NOT en, on = NOT off) drives every power-down device of the op-amp (doc/opamp.md). Stage: the bias_gate_removed fault, which ties that gate's input to vdd, fails the standby row in every signoff run (10.1 nA without it, at tt).
   * - DR5
     - Body switches that lag the gate. At vin = VDD the gate reaches about 1.9 VDD as soon as the bottom plate lifts, while a body-to-source device of a few kOhm lags 3 to 10 times, so its Vgd peaks at 1.3 to 1.6 VDD.
     - serious
     - The isolated p-well is the bottom-plate net boot_bottom itself, so it follows the source with exactly the bottom plate's RC (ratio 1, limit 1.5). follow is the body-to-source device and bottom the body-to-vss device.
     - size.tcl prints the ratio with a test; stress_ron at ff_cold including vin = VDD in signoff.
   * - DR6
     - With the body on the source a quarter Cb lowers Vgs evenly, so boot_cap_quarter crosses 200 Ohm only if the sized Ron is already high.
     - serious
     - The fault entry fails spec:ron_max alone. size.tcl prints Ron at ss_hot with Cb at a quarter. Cb is sized as the smallest value meeting its own criteria, not trimmed to catch the fault.
     - The boot_cap_quarter fault entry and a size.tcl test of the printed prediction.
   * - DR7
     - A CMFB preset at en rising stores the bias lines' power-down levels, an error of 0.45 to 0.6 V that the refresh removes only in about 19 cycles.
     - serious
     - The preset happens at the first full clock cycle after en, once the bias has settled.
     - The startup bench in every signoff run: startup_cm at tt, ss_hot and ff_cold after extraction, for the power-up run and the run after a burst (7 and 6 at every corner cycles in the signoff run of commit a2a2697, at most 8). The size report's start-up prediction (bias start, preset timing, refresh after the preset), tests startup-7.1 to startup-7.11 and opamp-6.7, opamp-6.10. Case SU1 covers the refresh's own offset.
   * - DR8
     - S3 and the CMFB switches at vcm are too weak at the slow corner (a 5 um transmission gate measured 3.1 to 5.2 kOhm), adding 10 ns or more to the settling time constant.
     - serious
     - Transmission gates sized at ss_hot and at the ss, −40 C crossing, (R_S3 + R_S4)·Cs in the settling budget, and a bootstrapped S3 where that product exceeds a fifth of tau.
     - S3 is bootstrapped (doc/stage.md): a 20 um gate gives 3.0 ns at ss_hot against a fifth of 1/wc, 3.16 ns, and is open by hand at ss, −40 C, where ngspice gives 10.3 kOhm for 10 um. The settle and ratio rows at ss_hot and the ss, −40 C crossing run of settle (doc/crossings.md).
   * - DR9
     - CI did not fit a machine of 2 cores: about 160 minutes.
     - serious
     - A budget of 90 core-minutes measured under ``taskset -c 0,1``, each fault's build remaking only its own kit and cell, the kits in turn.
     - The CI timing run recorded in doc/ci_time.md.
   * - DR10
     - An NMOS with its source at vss inside the well that rises to vin is forward-biased.
     - minor
     - Only main and follow sit in the isolated p-well. The n-well of the PMOS on boot_top is kept apart from the deep n-well ring.
     - LVS of boot_switch and the ron bench at vin = VDD.
   * - DR11
     - The ratio mismatch share of 0.15 % is below the 3-sigma spread of 30 seeds for the SKY130 MIM (about 0.23 %).
     - minor
     - Ratio budget 0.05 % integer ratio, 0.1 % parasitics, 0.1 % finite gain, 0.3 % mismatch.
     - ratio_mc with 30 seeds on the extracted array, 0.858963 to 0.859542 (`signoff run` at commit 4e4fcae), and 0.857592 to 0.860905 with the ngspice library's 2.8 % um MIM mismatch (doc/cap_array.md, Results); tests/caps.test cases caps-2.1 to caps-2.7 on the ratio search and caps-5.2 on the mismatch sigma. The signoff models give the MIM 0.47 % um, six times less than the figure this case was written with.
   * - DR12
     - After power-down the summing nodes are not preset and lie outside the pair's input range.
     - minor
     - S2 and S4 close during the preset.
     - Stage: the startup_cm row.
   * - DR13
     - 0.1 % of a 0.28 V step and THD of −80 dB lie below default simulator tolerances.
     - minor
     - Tight tolerances in [spice], and each bench shows once that its figures stay put when the maximum step is halved.
     - Boot switch: the halved-step run of the ron bench (doc/boot_switch.md). Op-amp: the openloop deck tightens reltol to 1e-7, and halving its step moved the gain by 0.013 dB (doc/opamp.md). Stage: halving the settle transient's step at tt moved error_pct from 0.00541 to 0.00512 % (doc/stage.md). The other benches come with their parts.
   * - DR14
     - ibias sunk in power-down lets microamps flow while the vdd figure still passes.
     - minor
     - The ibias pin is opened in power-down and the standby figure counts vdd and ibias.
     - Op-amp part: bias_in, a PMOS on off, opens the ibias pin in power-down. Stage: the standby row, with ibias fed from a PMOS mirror output on the stage's vdd, 10.1 nA at tt.
   * - DR15
     - A figure that meets a lone maximum only by being negative fails signoff.
     - minor
     - Errors, offsets and Ron figures are printed as magnitudes, and thd_db is listed under as_printed.
     - The signoff runs of each bench.
   * - DR16
     - The bootstrapped Vgs falls as the input rises, because Cb shares its charge with the gate side.
     - minor
     - size.tcl uses Vgs = ((Cb + Ct)·VDD − (Ct + Cg)·vin)/(Cb + Ct + Cg) and sizes Cb against the spread too.
     - A size.tcl test, and the predicted Vgs at vin = 0 and VDD against the ron bench at tt.
   * - DR17
     - 40 samples give 0.3 FFT bins in the 20 kHz band.
     - minor
     - The in-band figure is the per-sample input-referred variance over OSR, from about 200 cycles at tt.
     - Stage: the noise row.
   * - DR18
     - The KLayout LVS deck of SG13G2 is named by the requirements but signoff's LVS runs Magic and Netgen on both kits.
     - minor
     - LVS on SG13G2 is signoff's. The README says plainly that the kit's KLayout LVS deck is not run.
     - README.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each is entered where it held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A burst ends with the outputs at 0.96 V and 0.24 V (SG13G2) and nothing discharges Ci. At the next enable the preset ties both summing nodes to vcmx while the amplifier runs open loop, so a 5 mV offset moves each output a further 0.12 V in one cycle and the first full-scale sample drives the outputs into the rails.
     - serious
     - During the preset both outputs are held at vcm with the output stage disabled, so Ci is reset. The startup bench gains a run after a full-scale burst, with 5 mV offset.
     - The startup bench's second run in every signoff run: one full-scale sample and one of the remainder leave the outputs at the ends of their swing, en falls and rises again, with 5 mV of op-amp offset from the burst on. Ci holds 1.0 to 1.3 V when en rises, and startup_cm and stress_startup hold at three corners after extraction (signoff run of commit a2a2697).
   * - R2.2
     - The startup bench starts from a DC solution in which the bootstrap and pump capacitors can sit near VDD through leakage, while in the first burst after power-up they are near 0 V. A circuit that needs 12 cycles from empty could report one or two.
     - serious
     - The startup bench starts with every bootstrap capacitor at 0 V and prints their voltages when en rises. The charge pump is gone from the switch (see below), so Cb is the only capacitor to charge.
     - The startup bench's first run in every signoff run: every node starts at 0 V and vdd ramps with en tied to it, and the bench prints Cb, the hold capacitor and Ci at en rising (at most 1e-8 V). startup_boot holds at three corners after extraction (4 and 1 at every corner cycles, signoff run of commit a2a2697).

Review of the bootstrapped switch change
----------------------------------------

Simulation of the first plan's switch showed that its charge pump overstressed the NMOS charging device at start-up and that the floating bottom plate dipped below ground on the turn-on edge. The switch was changed to a PMOS charging device gated by the switch gate, the isolated well was taken from the bottom plate, and a hold capacitor was added (doc/boot_switch.md). The change then went to a fresh review, which had only the requirements, the plan and the change, and simulated the switch with sizes chosen there (main 20 um, Cb 1 pF, hold_cap 100 fF). The cases below are those it found.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - On the turn-off edge at vin = VDD the gate empties in about 0.4 ns while the bottom plate, loaded by Cb, hold_cap and the well, falls more slowly. boot_top stays near vin + VDD over an empty gate, so charge and gate_up reach 1.11 VDD at tt and 1.17 VDD at ff_cold when bottom is no wider than discharge.
     - serious
     - size.tcl made bottom at least twice as wide as discharge. That held only with the routing of the extracted layout, and the time-constant rules of cases T1 and T2 below replace it. The plan's rule that the body-to-vss device turns on only after the gate has discharged is dropped for this circuit, because it makes the case certain.
     - Cases T1 and T2 below, and stress_ron at every corner including ff_cold, vin = VDD, over several turn-off edges.
   * - S2
     - With the sizes of that review a quarter Cb raises the worst Ron at ss_hot only to 88 ohm, so boot_cap_quarter would not fail ron_max.
     - serious
     - None needed for the design as sized. With main at 9 um and Cb at 827 fF, the fault raised the worst extracted Ron at ss_hot to 238 ohm. The hand equations predict 194 ohm, which stays as a listed miss. The design is not trimmed to move either figure.
     - The boot_cap_quarter fault entry in signoff, and the listed miss size-10.5.
   * - S3
     - The bottom-plate dip on the turn-on edge was 0.13 V with a 100 fF hold_cap, above the 0.1 V the change first claimed, with a stress margin of 2 % on bottom at ss_hot.
     - minor
     - size.tcl sizes hold_cap from the gate-side charge so the predicted dip stays within 5 % of VDD at every corner, and prints it. The claim was taken out of the note.
     - size.tcl tests of the dip limit and of the hold_cap search, and stress_ron.
   * - S4
     - The p+ source of charge at vdd sits in the n-well on boot_top, so the junction is forward-biased whenever boot_top is below vdd, by up to 0.33 V in the review and 0.42 V on the extracted layout.
     - minor
     - Accepted. The kit's diode model gives 9 nA for this junction at 0.42 V and 85 C, for the length of an edge. The ron bench prints the peak as well_forward_v.
     - The ron bench's well_forward_v, recorded in doc/boot_switch.md.
   * - S5
     - The switch draws about 0.5 pC from vin each cycle, to lift hold_cap, Cb's bottom plate and the well, with peaks of 0.5 mA on the turn-on edge.
     - minor
     - The driving stage must carry it in its settling budget, and the thd bench must model the source with it. hold_cap is kept no larger than the dip needs.
     - Not built yet: the thd bench. The rule stands in its rows in signoff/pending.

Review of the turn-off order
----------------------------

The ron bench on the schematic netlist of the switch, which has no routing, overstressed on the turn-off edge (case T1) while the extracted layout held. The first fix sized bottom by a time-constant rule. That change went to a fresh review with only the requirements and the changed plan, which simulated the switch from a netlist of its own and found cases T2 to T5. The second fix, which sizes gate_hold by a second rule and judges every stress rule with the routing of each node at its worse end, went to a second fresh review in the same way, which found cases T6 to T10. Figures marked as reproduced come from scratch decks of the project's own netlist, outside the project. The runs that cover each case are named in doc/boot_switch.md and doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Schematic netlist, vin = VDD, turn-off edge: 1.115 VDD at tt, 1.213 at ff_cold and 1.347 at ff, −40 C, 1.98 V, capacitors high, with bottom at twice the width of discharge (2 um). The gate empties before the bottom plate falls, so connect opens with boot_top near vin + VDD. The extracted layout held 1.050 only because the gate's routing slowed the gate.
     - serious
     - bottom is sized so that R_bottom·C_bottom is at most (R_cascode + R_discharge)·(Cg + Cbody + Ct), for every corner's devices against every corner's capacitors. bottom grew to 7.56 um.
     - The size report's rule "turn-off, bottom over gate tau" and tests size-5.10 to size-5.15, size-5.19 and size-5.20. The ron bench on the schematic and the extracted netlist at tt, ss_hot, ff_cold and every crossing, and stress_ron in every signoff run.
   * - T2
     - ss, −40 C, 1.62 V, capacitors high, vin = VDD, turn-off edge, no routing on the gate and 20 to 60 fF on gate_ctl: 1.11 to 1.12 VDD with bottom at 6.25 to 6.5 um. Reproduced: 1.091 VDD with 14 fF and 1.104 with 20 fF on gate_ctl. Once ck is low only gate_hold (0.5 um) pulls gate_ctl after the falling bottom plate, and a lagging gate_ctl opens connect early.
     - serious
     - gate_hold is sized so that R_gate_hold·C_gate_ctl is at most half of R_bottom·C_bottom, with 14 fF of routing on gate_ctl in the estimate. gate_hold grew to 1.04 um. The crossing was added to signoff/crossings_sky130.toml.
     - The size report's rule "turn-off, gate_ctl over bottom tau", tests size-5.14 and size-5.16, and the ron bench at the new crossing ss_cold_caps_high on both views.
   * - T3
     - The first fix judged its rule with the routing of every node at none or at the estimate together. The mix of T2 lies between: with 20 fF on every node that crossing gave 1.024 VDD, without the gate's routing 1.059, and with routing on gate_ctl and the bottom plate alone 1.136.
     - serious
     - Each stress rule is judged with each node's routing at the end, none or all, that is worse for that rule. The size report prints each rule with no routing, with all of it and at that worst mix.
     - Tests size-5.13, size-5.17 and size-5.18, and the STRESS RULES table of the size report.
   * - T4
     - bottom written as one device of w = 7 um with nf = 3 stopped ngspice at ff with a BSIM4 parameter error and gave 35 % less current at tt.
     - minor
     - None needed. size/netlist.tcl writes a multi-finger device as m parallel copies of one finger (w = 2.52 um, m = 3), which is also what the layout extracts to.
     - The netlist test subckt-fingers, and the ff_cold runs of the ron bench on both views.
   * - T5
     - The charge drawn from vin on the turn-off edge grows with routing (0.12 pC with none, 0.23 to 0.33 pC with 20 to 40 fF on every node, against 0.06 pC with bottom at 2 um), more than the change first stated.
     - minor
     - The ron bench prints off_charge_pc, the charge that the switch at vin = VDD draws over the turn-off edge, and doc/boot_switch.md gives it for both views and for the first cell.
     - off_charge_pc in every ron run. The thd bench, which must carry the charge (case S5), is not built yet and stands in signoff/pending.
   * - T6
     - ss, −40 C, 1.62 V, capacitors high, vin = VDD, with twice the estimate on the bottom plate and on gate_ctl and none on the gate side: 1.060 VDD at the chosen sizes. A heavier bottom plate eases the gate_ctl rule while it slows the plate, so the two rules' worst mixes differ. With gate_hold at 0.52 um that mix failed at 1.108.
     - minor
     - None. Both rules hold at the routing estimate, and at twice the estimate the margin is 0.04 VDD. gate_hold stays in the substrate, which the review found 0.01 VDD worse than the bottom-plate well at 60 fF on gate_ctl.
     - The ron bench at the ss_cold_caps_high crossing on both views.
   * - T7
     - ss, 85 C, 1.62 V, capacitors high, vin = 0: main turns off 1.76 ns after p1d falls (1.86 ns at twice the routing; reproduced 1.76 ns, and 1.65 ns before the change), because with the bottom plate already low the discharge path empties Cb through connect. That is close to the 2 ns before p2.
     - minor
     - None. The deadline that binds is S3 closing on p2d, 4 ns after p1d. While S1 stays on, S4 closing on p2 moves neither plate of Cs, because its top plate floats at vcmx from the fall of p1 and the summing node sits at vcmx.
     - The settle bench of the stage, which clocks S1 and S3 as the stage does. Not built yet, listed in signoff/pending.
   * - T8
     - vin = VDD with the Cs bottom plate starting at 0 V, as in the first sample after power-down if that plate is left to fall: main reaches 1.21 VDD at tt and 1.27 at ff, −40 C, with no routing. Reproduced: 1.19 VDD at tt and 1.26 at ff_cold (1.23 and 1.28 before the change). From vcm it holds at 1.044.
     - serious
     - The stage must hold the Cs bottom plate at vcm before the first p1d after en rises. The ron bench holds vout at the input and does not show the case.
     - The startup bench of the stage and the stress_startup row. Not built yet, and named in the startup bench rows of signoff/pending.
   * - T9
     - ff, 85 C, 1.98 V, capacitors low, vin = 0, twice the routing on the gate side and none on the bottom plate: the bottom-plate dip on the turn-on edge is 5.05 % of VDD against the 5 % target. The dip model leaves out the gate's capacitance to fixed nets.
     - minor
     - None. The dip is a design target, gate_down stayed at 1.050 VDD in that case, and at the routing estimate the dip stays within 5 %.
     - stress_ron at every corner and crossing.
   * - T10
     - The turn-off charge was 0.166 pC at tt in the review's netlist (0.140 in the project's), and the turn-on charge, (0.26 to 0.34 pF + 30 fF)·vin, up to about 0.6 pC, was not listed.
     - minor
     - None. Both costs are given in doc/boot_switch.md.
     - off_charge_pc in every ron run, and the thd bench (case S5), not built yet.

Both reviews also worked cases that held. The first found the turn-on edge within 1.05 VDD with up to 50 fF on gate_ctl, the dip within 3.1 % of VDD, Ron and its spread unchanged between bottom widths of 2 and 7 um, Cb full after one off phase from empty, boot_top at most 0.28 V below vdd, and ckb's rise slowed from 0.12 to 0.17 ns to 0.20 to 0.30 ns. The second ran 17 combinations of process, temperature, supply and capacitors at five input levels with the routing estimate and found at most 1.065 VDD, varied the routing of each node from none to twice the estimate at six corners and found the turn-off edge at most 1.060 VDD, found Ron from 59 to 153 ohm with a spread of at most 5 %, and found start-up from an empty Cb within row 4.

Review of the op-amp
--------------------

The op-amp's design departed from the plan in its preset, its CMFB reference, its slew model, the nulling device and the noise limit on Cc (doc/opamp.md). The changed plan went to a fresh review with only the requirements and the changed plan, which built the op-amp from the plan's own rules in netlists of its own and found cases O1 to O8. Cases O9 to O11 were found by our own runs and the size report while the review's fixes were made. Figures marked as reproduced come from scratch decks of the project's own netlist, outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The plan turned the output stage off in the preset by pulling the loads' gate line vbp2 to vdd and switched it back onto vbp at release. The line is about 3.2 times the capacitance of vbp, so vbp jumped from 0.59 to 1.51 V at tt, the tail and the loads switched off for about a cycle, both outputs fell by 0.57 V and pulled the summing nodes to −0.20 V (tt) and −0.26 V (ff_cold). With a full-scale first sample S4 saw 1.10 to 1.17 VDD.
     - serious
     - vbp2 is gone and the loads stay on vbp. The preset cuts each load from vdd through a PMOS switch in its source (cut, 35.7 um, 5 mV drop in operation) and pulls o1 to vss, so the output stage carries nothing while the outputs are held at vcm. Reproduced on our netlist: the outputs sit at vcm within 5 mV during the preset at tt and at ss, −40 C, and the loads' sources snapping back lift vbp by 0.2 V for part of the first cycle (the openloop deck of commit 6c7adab on the schematic, its waveforms read outside the project).
     - The startup bench with a full-scale sample in the first integration after the preset, judged by stress_startup, comes with the stage (its pending row names this case).
   * - O2
     - Once the refresh capacitors settle, the output common mode sits where the top loads' current balances the folds, whatever the CMFB's gain: 15 to 45 mV from vcm over five corners in the review's netlist.
     - minor
     - None yet. The startup_cm row judges the common mode against its own settled value. Ours sits within 20 mV of vcm on the schematic at every corner and crossing, and 13 to 66 mV above it after extraction, the most at ss, −40 C (openloop, output_cm_v, commit 6c7adab).
     - output_cm_v in every openloop run; listed in doc/opamp.md under open points.
   * - O3
     - The plan did not say on which side of Cc the nulling device sits. On the output side its channel follows the output and turns off, and the review's settling error reached 0.3 to 42 %.
     - serious
     - Held as built: the nulling device sits between o1 and Cc (size/netlist.tcl). It is sized for gm2·Rz = 2.5 at ss_hot rather than at the corner where it conducts best, because the larger Rz of the first rule left a slow tail at ss_hot (0.08 % at the fall of p2 in the step study).
     - Test opamp-8.11, the phase margin rows of the size report, and the step study of doc/opamp.md.
   * - O4
     - vcmx is set at ss_hot and ff_cold only. At ss, −40 C, 1.62 V the pair's Vgs is 0.2 V higher, and in the review's netlist the tail had 0.131 V against a saturation voltage of 0.146 V, losing 16 % of its current, though settling still held.
     - minor
     - None in the rule, because the kit's tables hold only the three locked corners. Our openloop at that crossing gives 113.9 dB on the schematic and 105.6 dB extracted, with the common mode 20 and 66 mV above vcm (doc/crossings.md, commit 6c7adab).
     - The openloop bench at every crossing, both views (doc/crossings.md).
   * - O5
     - The slew share s = 0.5 was fitted to a simulation, so a hand comparison of the slew time is circular, and it fits the slow output only: the review's differential output slewed at 0.84 times twice the bare rate. The 25 % margin on the final error is worth about 3 ns.
     - minor
     - Kept, and stated as a fit in doc/opamp.md. On the final sizes the slow output slewed at 5.0, 3.6 and 5.1 V/us against 5.7, 5.1 and 6.5 V/us by hand, and the differential error 195 ns after the step was at most 0.00047 %, so the model is pessimistic.
     - The step study of doc/opamp.md. The settle row comes with the stage.
   * - O6
     - The gain moves the input by 1 to 4 uV between set-points, which the default tolerance cannot resolve: the review read 113 dB with the input's sign reversed at reltol 1e-4, 148 dB at 1e-5 and 115 to 117 dB at 1e-6 and 1e-7.
     - minor
     - The deck sets reltol to 1e-7, prints the gain of each half of the swing and prints no gain when a half has the wrong sign, so the run fails. The null set-point gives the offset directly. Reproduced on our extracted netlist: the check fired at 1e-5, and 1e-8 does not converge at the preset.
     - Tests openloop-windows and openloop-servo-sense, and the halved-step and tolerance runs of doc/opamp.md.
   * - O7
     - With en low the vbp2 switch, if NMOS only, leaves vbp2 a threshold below vdd and both loads conduct. S3's complementary driver, if not gated, draws about 0.9 uA from a running clock.
     - minor
     - vbp2 is gone (O1). S3's driver and the op-amp's complementary clocks are gated by en in the stage.
     - The standby bench with the stage (its pending row names this case).
   * - O8
     - The bias start estimate left out vbp2.
     - minor
     - vbp2 is gone; the loads are counted on vbp.
     - Test opamp-6.7.
   * - O9
     - Our first fix of O1 held o1 at the gate voltage of a replica of the second stage at ibias, so the drivers would carry the loads' current with the outputs at vcm. In the preset the outputs sat at 0.68 to 0.81 V at tt (vcm 0.9 V) and 1.21 to 1.26 V at ss, −40 C (vcm 0.81 V): the first stage's imbalance moved the replica's gate node, and a 0.96 um replica does not match 4 um fingers. The sense capacitors were preset 0.1 to 0.4 V wrong and the common mode took more than ten cycles to settle.
     - serious
     - Replaced by the load cut of O1.
     - The openloop bench's common mode at every corner and crossing; the startup_cm row with the stage.
   * - O10
     - ibias entered through an NMOS switch with its gate at on. At ss, −40 C, 1.62 V nbias sits at 0.83 V and the switch's threshold with its source there is about as large as its gate drive, so the bench's current source drove the pin to 3.25 V, and a mirror from the reference block would have starved the whole bias. The openloop bench there showed a transfer that was not monotonic, the common mode 66 mV high and 1.09 to 1.10 VDD across the switch.
     - serious
     - bias_in is a PMOS (8 um) with its gate at off, which the pin drives from 0.87 V (tt) to 1.03 V (ss, −40 C).
     - The openloop bench at every crossing on both views (doc/crossings.md), where the pin's voltage (ibias_v) and the stress are printed.
   * - O11
     - The plan presets the CMFB in the first full clock cycle after en rises. The size report puts the bias start at 1.04 us at ss_hot (2.7 clock periods): the vbp line carries about 2 pF of gates, mostly the second-stage loads, charged by ibias. A preset in the first cycle would store the bias's transitional levels, the failure of DR7.
     - serious
     - The stage's enable logic must preset once the bias has settled, in the fourth clock period after en rises, which leaves four periods of the startup_cm row's eight.
     - The startup bench with the stage (its pending row names this case).


Review after the op-amp and the array
-------------------------------------

The op-amp was put through a second bench, written apart from the project, in the stage's integration-phase network with its CMFB made continuous (ctl = nbias + output common mode − vcm). Gain, current and phase margin agreed with doc/opamp.md within 1 %, 2.2 % and 6 %. The case below is the one it found. Figures marked as reproduced come from scratch decks of the project's own netlist, outside the project, and the rest from the deadstart bench (doc/opamp.md, "The deadstart bench").

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Without an initial guess, the operating point of the SKY130 schematic at ss_hot settled with only the bias current flowing and both outputs at 0 V, and a step deck at tighter tolerances found the same state at tt and ff_cold. Every bench of the project started from en rising in a transient from the power-down levels, so none of them looked for such a state.
     - serious
     - Not reproduced with the continuous CMFB. Scratch decks of our schematic in the same network, solved from the all-zero guess and stepped from every node at 0 V, at tt, ss_hot, ff_cold and ss, −40 C, at reltol 1e-4 and 1e-6, ended with the tail and both second stages conducting every time. With the op-amp's own switched-capacitor CMFB, the operating point from the all-zero guess does hold a dead second stage: ctl has no DC path and sits at 62 mV or less at every corner and crossing, the cmfb device is off, both outputs are at VDD and 29 to 31 uA flows in all. Once the clocks run, the refresh lifts ctl, and the mean supply current is within 10 % of its final value from the fifth clock period on at tt and ff_cold and from the sixth at ss_hot and ss, −40 C. After a 1 us supply ramp with en high the branches conduct from the fourth period on, the first that starts after the ramp. No start-up path was added. The refresh already leaves the state, and a DC path on ctl would bleed the charge that the CMFB holds.
     - The deadstart bench with our own row deadstart (tail, second-stage and supply currents within 10 % of the size report after both starts) at tt, ss_hot and ff_cold on the extracted op-amp in every signoff run, once on the schematic, and at the crossings (doc/crossings.md). The cmfb_refresh_stuck fault, which leaves ctl without refresh, holds the op-amp in the dead state and fails the row at 100 %. At ss, −40 C the row misses by 2.7 points with every branch conducting, because the mirrors deliver 8 to 13 % under the size report there. That miss stands in signoff/pending.


Review of the stage
-------------------

The stage joins the switch, the op-amp and the array, and adds the plain switches, S3, the enable and preset logic and three benches (doc/stage.md). Cases ST1, ST2 and ST6 to ST9 were found by our own runs while the stage was put together. The changed plan then went to a fresh review with only the requirements and the plan, which built the logic and the switches in scratch decks of its own from the kit's models and found cases ST3 to ST7. Figures marked as schematic or extracted come from `signoff sim` of the stage's benches during this issue, read in scratch copies of the run's deck where a waveform was needed.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ST1
     - The capacitor array carried the top plates of Cs and Ci on the same summing-node tracks, so Cs's top plate could not be switched between vcmx (S2) and the summing node (S4), and the stage would not integrate.
     - serious
     - Cs's top plates have nets of their own, topp and topn, on metal5 strips at the row boundaries, joined to a bus at each side (doc/cap_array.md).
     - LVS of cap_array and the stage; the caps bench (ratio_array, ratio_mc) and the ratio bench.
   * - ST2
     - A preset of one clock period in the fourth period left the op-amp running open loop from its power-down state for three periods. On the schematic at tt the floating Cs bottom plate was kicked to 1.97 V through S4 between p1d and p2d, and the CMFB's sample node to −0.23 V, 1.13 VDD across its switches.
     - serious
     - The preset is held from en rising until the bias has started (ST3).
     - stress_settle and stress_ratio at three corners; the startup bench with the start-up issue.
   * - ST3
     - The preset was timed by counting clock periods. In a scratch deck of the logic at tt, a 10 us supply ramp with en high ended the preset at vdd 0.85 V, where a bias branch carries 66 nA, so the op-amp started open loop from its unbiased state and the sense capacitors stored vcm − nbias of that moment. With vdd up and en rising 0.2 ns before p1 falls the count gave 3.52 periods (1.374 us) against a bias start of 1.29 us at ff_cold in the size report.
     - serious
     - The op-amp raises ready once vbp has come most of the way down: a PMOS replica on vbp for twice ibias against an NMOS on nbias for ibias. The preset is NOR(enb, q3), where three latches carry ready along, so it falls at the second rise of p1 after ready. On the schematic at tt ready rises 458 ns after en, with vbp 46 mV from its final value, and the preset falls at 787 ns. The replica draws ibias in operation.
     - The settle and ratio benches pass through the preset before their sample; supply ramps with en high, en at both edges of p1 and ff_cold are named in the startup bench's pending row for the start-up issue.
   * - ST4
     - S2 and S4 took the raw p1 and p2, also in power-down. Each rising edge then drew 44.6 fC from the clock drivers for the two halves, 0.23 uA at 2.56 MHz, which the standby figure (vdd and ibias only) does not see.
     - serious
     - S2 and S4 take p1g and p2g from the logic, driven by 4/8 um inverters on vdd. In power-down the raw clocks reach only the NAND inputs of the logic and of the four bootstrapped switches.
     - The standby bench prints the clock drivers' sourced current (clock_na) next to idd_na.
   * - ST5
     - The text gave the counted preset 3.5 to 4 periods; en rising in p2 or in a gap gave 4.51.
     - minor
     - Superseded by ST3.
     - As ST3.
   * - ST6
     - vbnc floats while the bias starts. The first stage's nodes moving under the preset kicked it 0.2 V below vss (0.37 V later on), which put 1.114 VDD across vbnc_source against vbp still at vdd (schematic, tt; 1.117 VDD at ff_cold). An NMOS gate capacitor on vbnc held the dip to 0.04 V on the schematic, but the review measured that such a capacitor gives 57 to 62 fF of its 188 fF near 0 V, where the kick comes.
     - serious
     - vbnc_cap is a PMOS gate capacitor to vdd, 8/3 um, inverted while vbnc is near vss.
     - stress_settle and stress_ratio at three corners.
   * - ST7
     - The settle bench must hold p2 and p2d high and p1 and p1d low together, or S3's or S2's charge lands on Ci during the hold.
     - minor
     - Holds: the bench holds all four from the middle of p2's high time and judges the differential output.
     - tests/stage.test, cases 6.1 to 6.3.
   * - ST8
     - The latches' storage nodes were kicked 0.23 V below vss by the pass gates' clock edges in the extracted stage, 1.126 VDD against the PMOS pass device at tt.
     - serious
     - Pass devices of 0.42 um and reading inverters of 2/4 um. On the schematic the kick fell from 0.146 to 0.055 V.
     - stress_settle and stress_ratio at three corners.
   * - ST9
     - In the extracted stage the error at the fall of p2 was 0.43 % at tt, 0.36 % at ss_hot and 0.15 % at ff_cold, against 0.1 %. The array's metal2 track of each half's Cs bottom plate ran beside its Ci bottom-plate track, 375 fF from voutp to botp: at the start of p2 the bottom plate's jump from vin to vcm kicked the output, and the coupling loaded it. Removing those two capacitors from the extracted netlist took the error at tt to 0.024 %.
     - serious
     - Each Cs bottom-plate track is shielded from the Ci tracks by a vss track (doc/cap_array.md).
     - The settle row at tt, ss_hot and ff_cold after extraction.
   * - ST10
     - With ST9 fixed and the array's vss tied to the stage's, the extracted stage still missed the settle row at tt (0.158 %) and ss_hot (0.115 %). size/opamp.tcl took 0.3 pF on each summing node and no wiring on the outputs. The extracted stage has 0.24 pF from each summing node and Cs top plate to fixed nets and 0.78 pF to the other half's, which counts twice for the differential signal (beta 0.434, not 0.517), and 0.82 pF of wiring on each output. The hand model also has no overshoot after slewing, which the extracted stage shows (12 % at ss_hot). Sizing for the parasitics alone, with the old target of 0.08 %, left ss_hot at 0.163 %.
     - serious
     - The op-amp is sized with those parasitics and for a third of the spec's error. The larger Cp raises the least Cc that the op-amp's half of the noise budget allows to 897 fF. It grew to 169.5 uA by hand (180.1 uA in the settle bench), so the active-current stretch row is missed. The settle error is 0.0059, 0.0439 and 0.0003 % at tt, ss_hot and ff_cold after extraction.
     - The settle row at three corners; the active_current stretch row, printed.
   * - ST11
     - The first stage layout left the array's vss spines unconnected, so the dummy units and the shield tracks floated on a net of their own in the extraction. LVS passed, because the schematic's array has no device on vss (the dummies are left out of the netlist, and signoff drops shorted dummies).
     - serious
     - layout/stage.tcl ties each vss spine to the stage's vss lane beside it, under the array's lowest metal2.
     - Nothing automatic. The extracted stage of commit 0535617 was read once and has no net that the schematic does not name.
   * - ST12
     - The settle bench at the slow, cold crossings misses the row after extraction: 1.10 % at ss, −40 C and 2.08 % with the capacitors high (0.30 and 0.65 % on the intermediate sizing of commit 0535617). The nulling device, an NMOS in triode with its gate at vdd, has gm2·Rz of 8.6 there by hand, against 2.5 at ss_hot where it is sized and 0.64 at ff_cold, and the pole-zero doublet leaves a slow tail after a 20 % overshoot.
     - serious
     - The device's gate bias now tracks gm2 (case SU21).
     - The crossing runs in doc/crossings.md; signoff/pending names the miss.

Review of the start-up work
---------------------------

The start-up issue added the startup and hand benches and changed the op-amp's step model, its gain model, its CMFB refresh capacitor and the start-up prediction (doc/stage.md, doc/opamp.md). Cases SU1 to SU9 were found by our own runs: the startup bench on the schematic and the extracted stage, a study of the extracted settle transient, and the hand bench's first runs. The changed plan then went to a fresh review with only the requirements and the changed plan, which worked the changes by hand and in scratch decks of its own and found cases SU10 to SU16. Figures marked as scratch come from copies of a signoff run's deck and netlist changed and run by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SU1
     - After the preset the output common mode crept to its settled value at 0.78 a cycle and was within 1 % only in cycle 14 (power-up) and 15 (after the burst) on the extracted stage at tt, 12 and 13 at ss_hot (startup bench of the sizing before this change). The refresh settles the sense capacitors 105 mV of output common mode away from the level the preset stores, the charge that the refresh switches and the clock wiring put on them each cycle (p1g couples 1.35 fF into ctl and p2g 0.86 fF into each refresh node in the extraction), and a refresh capacitor of a quarter of the sense capacitor removes 0.2 of that a cycle. On the schematic the offset is 28 mV and the row held at 4 and 3.
     - serious
     - The refresh capacitor is twice the sense capacitor, which keeps 0.33 of the error a cycle. Scratch runs of the extracted stage with it enlarged gave 8 cycles at tt for an equal capacitor and 7 for a double one. The size report counts the refresh switches' injection in its start-up prediction, but not the wiring's coupling.
     - startup_cm at three corners after extraction, both runs.
   * - SU2
     - A burst that held a full-scale input for six samples, with no loop around the stage, drove the outputs into the rails. The CMFB's sample node then fell to −0.29 V and the first stage's o1n rose to 2.07 V when en fell, 1.16 VDD (schematic, tt).
     - minor
     - Outside the specified swing of 0.2 to 0.8 VDD. The burst is one full-scale sample and one of the remainder, which leaves the outputs at the ends of their swing, as in case R2.1.
     - stress_startup at three corners.
   * - SU3
     - With en falling in the middle of p2, the small inverters that drive ok, q2 and q3 in the preset logic push their outputs 0.22 V over vdd through their own gate-drain capacitance as the clearing edge reaches their inputs, 1.12 VDD across the 0.42 um pass devices on the schematic at tt. In the extracted stage the wiring loads these nodes and the run stays at 1.087 VDD.
     - minor
     - Open on the schematic view, which no row judges. Slower edges on the latches' clearing path or a larger load on those nodes would mend it.
     - stress_startup after extraction; the schematic run is named in doc/stage.md.
   * - SU4
     - The step model of the op-amp predicted 120.3 ns of slewing where the extracted stage took 70.8 ns at tt, and ln(step/error) of 2.36 where ngspice had 3.91, outside the hand row's 25 %. Its kick left out the output wiring (0.52 of the input step against 0.28 seen), it slewed at 0.5 of the bare rate against 0.65 to 0.69 seen, started the linear loop from rest, and had no overshoot where the stage showed 10 to 11 %.
     - serious
     - The revised model of doc/opamp.md. The op-amp grows from 169.5 to 175.4 uA by hand.
     - The hand bench's slew time and ln(step/error) rows at tt; tests opamp-4.1 to opamp-4.18.
   * - SU5
     - nbias sags 50 to 60 mV on every p2, a p2 with zero input included, and the fold sinks drop from 18.9 to 11.4 uA while the op-amp slews (extracted settle at tt, scratch).
     - minor
     - Open. The step model takes the slew share that the sag leaves (0.65). A bias line for the refresh apart from the fold sinks' would save current.
     - The hand bench's slew time row.
   * - SU6
     - The hand DC gain read every mirror's gds at 0.25 V. The output loads sit at vcm in the stage, where ngspice gives 0.85 uS against 14.4 uS by hand, so the hand gain was 97.6 dB against 109 dB.
     - minor
     - Each mirror's gds is read at its own drain voltage, between the tables' two columns.
     - The hand bench's DC gain row; tests opamp-11.1 and opamp-11.2.
   * - SU7
     - The DC gain measured in the settle transient rests on about 4 uV at the op-amp's input, under the resolution of reltol 1e-4.
     - minor
     - The hand bench measures the gain at DC operating points of the extracted stage, the summing nodes driven by the bench and the common mode held through ctl. Set-points of ±0.1 and ±0.05 V agree within 0.05 %.
     - The hand bench's DC gain row.
   * - SU8
     - 1/gds of S1's main device at Vds near zero reads about 15 % under the ron bench's 10 mV over its current, so the Ron rows judged the method as much as the hand model.
     - minor
     - The hand bench draws 100 uA through S1 late in p1d and divides the drop by it. 50 uA gives the same within 0.5 %.
     - The hand bench's Ron rows.
   * - SU9
     - The standby paths through 4 um PMOS fingers read 1.6 times ngspice by hand, because the kit held off currents only at 0.5 to 3 um fingers, and the preset NOR's stack 2.5 times, because the stack model had no drain-induced barrier lowering. The bias start by hand, the whole gate capacitance of every device on vbp over its whole swing, was 1475 ns against about 450 ns to ready in simulation (tt).
     - minor
     - An off-current table at 0.5 to 4 um with its slope in the drain voltage, apart from the tables the sizer reads, and barrier lowering in the stack model. The bias start loads the line with the overlap alone until it passes the devices' threshold (780 ns at tt).
     - The hand bench's standby rows; tests/standby.test; test opamp-6.10.
   * - SU10
     - With the clocks running in power-down, every node that a clock moves and vdd refills counts in the standby row: 100 nA at 2.56 MHz allows 21.7 fF swung over 1.8 V each period. A bootstrapped switch of the review's own whose inverters run from vdd drew 91.6 nA.
     - serious
     - Holds for the stage: the bootstrapped switches, S2, S4 and the CMFB switches take clocks that the logic gates with en ahead of their inverters, so in power-down the raw clocks move only NAND inputs, whose charge comes from the clock drivers (design review, case ST4).
     - The standby row with the clocks running: 9.97 nA at tt after extraction (signoff run of commit 10be2c7); the standby bench prints the clock drivers' current apart.
   * - SU11
     - ln(step/error) at the 1 % instant is 4.61 by definition in ngspice, so 25 % accepts a hand error that is off by up to a factor of 3.2, and a factor of 2 shows as 15 %.
     - minor
     - None: the plan compares ln(step/error), because the error itself at one instant cannot be held within 25 % (case DR3). The hand bench prints the instant and both errors' logarithms.
     - The hand bench's ln(step/error) row.
   * - SU12
     - Two rows compare figures near 1. Doubling or halving the refresh capacitor moved a contraction of 0.8 by 17 and 11 %, inside 25 %. Halving Cb moves the bootstrapped Vgs by about 12 %.
     - minor
     - The contraction is now 0.33, where doubling the refresh capacitor moves it by 40 %. Vgs is compared as the plan names it. A small Cb shows in the Ron rows, which divide by Vgs less the threshold, and boot_cap_quarter fails ron_max.
     - The hand bench's rows; the boot_cap_quarter fault.
   * - SU13
     - The start-up prediction has no row in the hand bench, and its bias start was 70 to 95 % slow against simulation.
     - minor
     - The bias start model of SU9. Start-up cycle counts are judged by their rows, not by the hand bench (case DR3).
     - startup_boot and startup_cm at three corners.
   * - SU14
     - The power-up run counts its cycles from the start of the supply ramp, and the size report from en rising with the supply up, so the first lands one to three cycles later.
     - minor
     - The size report says what it counts. The ramp takes 1 us, 2.6 periods.
     - startup_boot and startup_cm at three corners, power-up run.
   * - SU15
     - en rises in the second run 4 ns before a rise of p1, so ready reaches the first latch while it is open. ready arriving just after p1 falls would add half a period.
     - minor
     - The size report's preset timing takes any instant of ready. A run with en shifted by half a period is not in the bench.
     - Not run.
   * - SU16
     - A 5 mV offset integrates 4.3 mV a cycle, 172 mV over 40 cycles, which takes outputs left at the ends of their swing past them.
     - minor
     - Holds: the preset holds both outputs at vcm with the output stage off, which empties Ci, so the second run starts at vcm and drifts 155 mV at most.
     - stress_startup and startup_cm, run after the burst.
   * - SU17
     - In the power-up run, a bootstrapped switch that turns off while its Cb is partly charged drops boot_top to about Cb's voltage, and the charge device's p+ source at vdd is forward-biased by vdd less that voltage: 0.84 V at ff_cold (vdd 1.17 V, Cb 0.31 V, 591 ns into the ramp), 0.57 V at tt and 0.52 V at ss_hot after extraction, 0.75 V at the slow cold crossings (startup bench of commit 4baf68f and of 2a274d3). Past 0.6 V the junction injects into the substrate, although the charge through it stayed at 0.1 fC.
     - serious
     - S1 and S3 take run = NOR(enb, preset) and stay off through the preset, and the keepers take hold = NOT run. The forward bias now peaks while vdd is under about 0.9 V and the logic has not resolved: 0.596 V at ff_cold. A supply-level detector holding run low until vdd is up would give margin; it was not built. run also pulses for about 1 ns as en rises, and S1's first sample after the preset starts on run's edge, up to 1.9 ns late (doc/stage.md, Operation).
     - The startup bench's junction_forward_v, printed in every signoff run; doc/boot_switch.md, "Power-up". At the crossings it still passes 0.6 V: 0.76 and 0.77 V at the slow cold crossings and 0.61 V at ff_caps_high (doc/crossings.md), listed in signoff/pending.
   * - SU18
     - As en rises, enb, presetb and off fall beside ready's track (2.9, 2.4 and 2.9 fF) while only its weak replica holds ready, which went 0.175 V below vss against vbp at vdd, 1.105 VDD in the settle and ratio benches at tt after extraction (signoff run of commit 4baf68f, with the refresh capacitor enlarged).
     - serious
     - A PMOS gate capacitor to vdd on ready, 4/3 um, inverted while ready is low. Settle stress at tt fell to 1.087 VDD.
     - stress_settle and stress_ratio at three corners.
   * - SU19
     - At the slow cold crossings the output common mode drifts for the whole run, 0.91 of its error kept each cycle: startup_cm is 22 and 29 cycles at ss, −40 C and 24 and 31 with the capacitors high (crossing runs of commit 2a274d3). The refresh switches, NMOS of 1 um between nbias or ctl and the refresh capacitors, are barely on at −40 C and 1.62 V, and the refresh capacitor, now twice the sense capacitor, does not settle in a phase. Widened to 4 um in a scratch copy of the extracted ss_cold deck, they took the drift to 0.65 a cycle and cm_cycles to 10.
     - serious
     - Open. The miss stands in the crossings row of signoff/pending with its figures; the refresh switches need more drive at the cold crossings, and their injection grows with their width.
     - The crossing runs in doc/crossings.md.
   * - SU20
     - en rising in p1 after power-down joined each CMFB sample node (vcm) to its output (near vss): 1.23 VDD extracted at tt.
     - serious
     - CMFB p1 switches take AND(p1, q3), closing after the preset.
     - stress_startup, run from power-down.
   * - SU21
     - At ss, −40 C the nulling device, gate at vdd, barely conducted: the op-amp oscillated in p1 (hold 1.00 %, loop margins −7 and −24 deg).
     - serious
     - Gate on a replica bias that tracks gm2.
     - Rows hold, loop_margin.
   * - SU22
     - Alternating full-scale samples at ss, −40 C: the NMOS ctl switches stopped conducting on the high output's side, the common mode rose 0.25 VDD and samples missed by 5.9 %.
     - serious
     - A PMOS beside each ctl switch.
     - Row burst, at the crossings.
   * - SU23
     - After a full-scale sample, en low one period, rising in p2: o1 floated, the driver pulled sump under vss, 1.126 VDD across S4.
     - serious
     - o1 pulled to vss with en low.
     - stress_startup, restart run.
   * - SU24
     - The vinp lane beside ibias coupled 7.9 fF into the bias: a −FS step followed by +FS in p2 missed settle, 0.109 % at ss_cold_caps_high.
     - minor
     - A vss lane between them.
     - Rows settle_neg, settle_neg_next, at the crossings.
