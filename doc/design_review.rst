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
     - Op-amp part: the gain row at all three corners and a test that the deck holds the inputs at vcmx.
   * - DR2
     - The settling budget closed only at tt. The slew rate of each output is min(I_tail/(2·Cc), I2/(CLeff + Cc)), and at ss_hot tau grows 1.3 times, past the 25 % margin, so the error at the fall of p2 reaches 1.2 to 1.8e-3.
     - serious
     - size.tcl sizes at ss_hot with capacitors high, with that slew expression, the slew-to-linear handover and the two-pole response with p2 = gm2·Cc/(C1·C2 + Cc(C1 + C2)).
     - Op-amp part: size.tcl tests of the slew minimum in both orders and of the ss_hot sizing; the settle row at ss_hot with the stage.
   * - DR3
     - Hand figures that can never agree within 25 %: the end-of-phase error lies far below simulator resolution, a sum of W·Ioff counts both devices of a stack, and start-up cycle counts are small integers.
     - serious
     - Only linear, measurable quantities are compared (Ron at vin = 0 and VDD, the bootstrapped Vgs, the Cb charge time constant, gm, slew time, ln(step/error) at 1 to 5 %, standby per path with stacks solved, kT/C noise). The phase-end error and cycle counts are judged by their rows.
     - Boot switch: Ron, bootstrapped Vgs and charge time constant against the ron bench at tt (size report). The hand row comes with the stage.
   * - DR4
     - Four devices each hold the bias off with en low, so removing one leaves standby at a few nA and the bias_gate_removed fault is not caught.
     - serious
     - One enable gate carries en into the bias block and every power-down device hangs off it. The standby bench starts active, drops en and averages later cycles.
     - Op-amp part and stage: the bias_gate_removed fault failing the standby row.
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
     - Op-amp part and stage: the startup_cm row at every corner and a size.tcl test of the recurrence.
   * - DR8
     - S3 and the CMFB switches at vcm are too weak at the slow corner (a 5 um transmission gate measured 3.1 to 5.2 kOhm), adding 10 ns or more to the settling time constant.
     - serious
     - Transmission gates sized at ss_hot and at the ss, −40 C crossing, (R_S3 + R_S4)·Cs in the settling budget, and a bootstrapped S3 where that product exceeds a fifth of tau.
     - Stage: the settle and ratio rows at ss_hot, and the ss, −40 C crossing run.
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
     - Capacitor array: ratio_mc with 30 seeds and a size.tcl test of the ratio search.
   * - DR12
     - After power-down the summing nodes are not preset and lie outside the pair's input range.
     - minor
     - S2 and S4 close during the preset.
     - Stage: the startup_cm row.
   * - DR13
     - 0.1 % of a 0.28 V step and THD of −80 dB lie below default simulator tolerances.
     - minor
     - Tight tolerances in [spice], and each bench shows once that its figures stay put when the maximum step is halved.
     - Boot switch: the halved-step run of the ron bench, in the bootstrapped switch note (doc/boot_switch.md). The other benches come with their parts.
   * - DR14
     - ibias sunk in power-down lets microamps flow while the vdd figure still passes.
     - minor
     - The ibias pin is opened in power-down and the standby figure counts vdd and ibias.
     - Op-amp part and stage: the standby row.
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
     - Stage (not built): the startup bench and the startup_cm row. Listed under the startup bench rows in signoff/pending.
   * - R2.2
     - The startup bench starts from a DC solution in which the bootstrap and pump capacitors can sit near VDD through leakage, while in the first burst after power-up they are near 0 V. A circuit that needs 12 cycles from empty could report one or two.
     - serious
     - The startup bench starts with every bootstrap capacitor at 0 V and prints their voltages when en rises. The charge pump is gone from the switch (see below), so Cb is the only capacitor to charge.
     - Stage (not built): the startup bench and the startup_boot row. Listed under the startup bench rows in signoff/pending.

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
     - size.tcl makes bottom at least twice as wide as discharge. The plan's rule that the body-to-vss device turns on only after the gate has discharged is dropped for this circuit, because it makes the case certain.
     - A size.tcl test that a wider discharge widens bottom, the limit row in the size report, and stress_ron at every corner including ff_cold, vin = VDD, over several turn-off edges.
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
