# Bootstrapped sampling switch

S1 connects the stage input to the bottom plate of Cs during p1d. It is a clock-bootstrapped NMOS switch after the clock bootstrap circuit of the mixed CT/DT sigma-delta paper (A 102-dB-SNR mixed CT/DT sigma-delta ADC with capacitor digital self-calibration for RC spread compensation, section 3.2 and Fig. 4). A bootstrap capacitor Cb is charged to VDD while the switch is off and is placed between source and gate of the main device while it is on, so Vgs stays near VDD at every input level and never exceeds it.

The cell is `boot_switch`. Its schematic is written by size/netlist.tcl from the sizes dict, and the layout is drawn by layout/leaf/sky130/switch.tcl, layout/leaf/sky130/boot_cap.tcl and layout/tile.tcl.

| port | direction | function |
|---|---|---|
| vin | input | stage input, 0 to VDD |
| vout | output | bottom plate of Cs |
| clk | input | p1d, high while the switch conducts |
| en | input | high: active; low: the switch is held off and nothing switches |
| vdd, vss | supply | 1.8 V on SKY130 |

## Circuit

| device | kind | connection | role |
|---|---|---|---|
| nand_a to nand_d | NMOS, PMOS | ckb = NAND(clk, en) | clock gating, so a running clock draws nothing in power-down |
| inv_n, inv_p | NMOS, PMOS | ck = NOT(ckb) | |
| charge | PMOS, n-well on boot_top | vdd to boot_top, gate on gate | charges Cb while gate is low |
| bottom | NMOS, substrate | boot_bottom to vss, gate ckb | bottom plate and well to ground while off |
| boot_cap | MIM | boot_top (top plate) to boot_bottom | Cb |
| hold_cap | MIM | boot_bottom (top plate) to vss | holds the bottom plate on the turn-on edge |
| connect | PMOS, n-well on boot_top | boot_top to gate, gate on gate_ctl | places Cb on the gate |
| gate_up | PMOS, n-well on boot_top | boot_top to gate_ctl, gate on gate | keeps connect off while gate is low |
| gate_down | NMOS, substrate | gate_ctl to boot_bottom, gate ck | turns connect on |
| gate_hold | NMOS, substrate | gate_ctl to boot_bottom, gate on gate | holds connect on while the input is high and while the bottom plate falls |
| cascode, discharge | NMOS, substrate | gate to vss, gates vdd and ckb | discharges the gate, with cascode keeping discharge within VDD |
| follow | NMOS, isolated p-well | vin to boot_bottom, gate on gate | lifts the bottom plate and the well to vin |
| main | NMOS, isolated p-well | vin to vout, gate on gate | the switch |

The isolated p-well of main and follow is the net boot_bottom itself. It sits in a deep n-well tied to vdd. While the switch is off, bottom holds the well at vss, and while it is on, follow holds it at vin, so the body of main is on its source in both phases and Ron does not rise with the input. Because the well is the bottom-plate net, it follows the source with exactly the RC of the bottom plate, and no separate body switch can lag the gate.

The n-well of charge, connect and gate_up is tied to boot_top, which rises to 2 VDD. It is kept apart from the deep n-well and its vdd ring.

## Operation

While clk is low, ckb is high. bottom and discharge pull the bottom plate and the gate to vss, gate_up holds gate_ctl at boot_top so connect is off, and charge, whose gate is at vss, charges Cb to VDD. When clk rises, ckb falls and ck rises. gate_down pulls gate_ctl to the bottom plate, connect turns on and the gate rises to boot_top. main and follow then conduct, the bottom plate rises to vin and lifts boot_top and the gate by the same amount. charge is off in this phase because its gate equals its source (boot_top). When clk falls, discharge and bottom pull the gate and the bottom plate down, and gate_up turns connect off once both are low. The order of that edge matters and is described below.

The bootstrapped Vgs is a little below VDD and falls slowly as vin rises, because Cb shares its charge with the gate side and with the parasitics of the boosted node. The sizing section gives the expression that size.tcl uses.

## Departures from the first plan

The first plan drove an NMOS charging device from a cross-coupled charge pump, and offered two ways of switching the well. Schematic runs of the ron bench at tt, ss_hot and ff_cold (scratch decks of the same topology, before size.tcl existed) showed three faults, each fixed in the circuit.

- The charge pump overstressed its own devices at start-up. The pumped gate of the NMOS charging device reaches 2 VDD while Cb is still nearly empty, so its Vgs reached 1.33 VDD in the first cycles, and a pump node that starts at 0 V is driven below ground by the first falling clock edge. We replaced the pump and the NMOS by the PMOS charge, whose gate is the switch gate. It needs no start-up cycles of its own, it pulls boot_top fully to VDD, and its Vgs and Vgd stay within VDD in both phases. On the turn-off edge it relies on the bottom plate falling no later than the gate, which size.tcl enforces.
- The well is taken from the bottom plate, as the plan allowed, so the well-to-bottom-plate RC ratio of DR5 is 1 by construction.
- On the turn-on edge the bottom plate floats between the moment bottom opens and the moment follow conducts. The charge drawn by the gate and the clock edges coupled into the floating Cb pushed it to −0.45 V, so gate_down saw Vgs of ck minus a negative bottom plate, up to 1.24 VDD. hold_cap, a MIM from the bottom plate to vss, absorbs that charge. size.tcl sizes it so the predicted dip stays within 5 % of VDD at every corner. Its cost is more charge drawn from vin each cycle, which the driving stage supplies along with the charge of Cb's bottom plate.

## Turn-off order

When clk falls, ckb turns on bottom and discharge together and ck turns gate_down off. As long as connect is on, the gate and boot_top fall together, and Cb keeps every device within VDD. connect stays on while gate_ctl sits a threshold below boot_top, which gate_hold ensures by pulling gate_ctl after the falling bottom plate. If the gate empties before the bottom plate has fallen, or gate_ctl lags the bottom plate, connect opens with boot_top still near vin + VDD. The gate then empties alone, and charge, gate_up, connect, gate_hold and gate_down see boot_top against an empty gate or against ck.

The first cell sized bottom at twice the width of discharge (2 um) and gate_hold at 0.5 um. Its extracted layout held 1.050 VDD at worst, but the same bench on the schematic netlist, which has no routing, reached 1.115 VDD at tt, 1.213 at ff_cold and 1.347 at the fast, cold, capacitors-high crossing, every time on the turn-off edge at vin = VDD. The routing on the gate, about 20 fF in the extracted cell, had slowed the gate enough to hide the race. A review of the first fix then found the second race, on gate_ctl (doc/design_review.rst, case T2).

size.tcl now sizes both devices by time constants:

    R_bottom·C_bottom  ≤  (R_cascode + R_discharge)·(Cg + Cbody + Ct)
    R_gate_hold·C_gate_ctl  ≤  0.5·R_bottom·C_bottom

The right side of the first rule is the gate side that the discharge path empties while connect is on. Each resistance is the device's triode resistance with VDD on its gate. Both rules are evaluated for every corner's devices against every corner's MIM data, which covers fast devices with the capacitors high, and with the routing estimate of each node at whichever end, none or all, is worse for the rule. The turn-on dip and the bootstrapped Vgs are judged the same way, and the size report prints all four rules with no routing, with all of it and at that worst mix. The first rule binds for ff_cold devices with the ss_hot capacitors, and the second for ss_hot devices with the ff_cold capacitors.

The limits come from scratch schematic runs of one switch at vin = VDD, outside the project. With no routing, at the fast, cold, capacitors-high crossing, the stress crossed 1.1 VDD between bottom widths of 3.5 and 4 um, where the first ratio is 1.8 and 1.6, so a limit of 1 leaves a factor of about 1.6 on the rate. With routing on gate_ctl alone, at ss, −40 C with the capacitors high, the stress crossed 1.1 VDD where the second ratio, computed at ss_hot, lay between 1.0 and 1.4, so its limit is 0.5. With the sizes below, that crossing gave 1.049 VDD with the 14 fF estimate on gate_ctl and 1.073 VDD with 60 fF.

The cost of the order is charge from the input. While the gate is still boosted, follow conducts from vin into the falling bottom plate. On the turn-off edge at vin = VDD the switch now draws about twice the charge it drew before (table below). On the turn-on edge the bottom-plate node, 355 fF at tt with hold_cap in the size report, takes about 0.64 pC more at vin = VDD (a hand figure). The stage that drives vin must supply both.

## Sizing

size.tcl sizes the switch at ss_hot with capacitors high and takes every width and capacitor from the rules below. The routing in its node estimates comes from the extracted layout of this cell: 15 fF on boot_top, 12 fF from the gate to fixed nets, 10 fF from the gate to the body, 30 fF on the bottom plate and 14 fF on gate_ctl.

| rule | limit |
|---|---|
| worst Ron over seven input levels from 0 to VDD | ron_max / 1.25 |
| Ron spread predicted from Vgs_boot(vin) | half of ron_spread |
| Vgs_boot at vin = VDD | at least 0.9 VDD |
| Cb charge time constant | a tenth of the off phase |
| bottom-plate dip on the turn-on edge, (Cg + Cbody)·VDD/2 over the bottom-plate node | 5 % of VDD |
| bottom-plate over gate discharge time constant | at most 1 |
| gate_ctl over bottom-plate time constant | at most 0.5 |
| Vgs_boot at vin = 0 | at most 1.1 VDD |

The last four rules are judged at the worst crossing and wiring mix described above. Because the body of main is on boot_bottom, the gate's capacitance to the channel and the body moves with vin and adds no slope to Vgs_boot. Charge conservation then gives

    Vgs_boot = ((Cb + Ct)·VDD − (Ct + Cg)·vin) / (Cb + Ct + Cg + Cbody)

with Cg the overlap onto vin and vout and Cbody the rest of the gate side.

With these rules the spread rule sets Cb, the first turn-off rule sets bottom, the second sets gate_hold, and the dip sets hold_cap. The sizes from `make` at commit 70ad1f6 are:

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| main | 9.0 | 0.15 | 3 |
| follow | 1.8 | 0.15 | 1 |
| bottom | 7.56 | 0.15 | 3 |
| charge | 1.0 | 0.15 | 1 |
| connect | 2.0 | 0.15 | 1 |
| cascode, discharge | 1.0 | 0.15 | 1 |
| gate_hold | 1.04 | 0.15 | 1 |
| gate_up, gate_down | 0.5 | 0.15 | 1 |
| boot_cap | 19.01 x 19.01 MIM, 827 fF at ss_hot | | |
| hold_cap | 12.005 x 12.005 MIM | | |

The cell is 52.56 by 44.54 um (2359 um² as signoff measures it). Against the first cell, bottom grew from 2.0 um, gate_hold from 0.5 um and hold_cap from an 11.135 um square.

## Results

Both views come from commit 70ad1f6. The extracted figures are from `taskset -c 0,1 bash .ci/run` on a clean clone, whose `signoff run signoff/sc_integrator_sky130.toml` simulated the ron bench on the extracted netlist. The schematic figures are from `signoff sim signoff/sc_integrator_sky130.toml ron --schematic --corner tt,ss_hot,ff_cold` in the same tree. The crossings of both views are in doc/crossings.md.

| figure | view | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| worst Ron (ohm) | extracted | 96.6 | 142.2 | 64.8 | 200 |
| | schematic | 88.5 | 129.2 | 59.8 | |
| Ron spread (%) | extracted | 4.81 | 5.09 | 4.49 | 15 |
| | schematic | 0.74 | 0.78 | 0.70 | |
| largest \|Vgs\| or \|Vgd\| over VDD | extracted | 1.047 | 1.049 | 1.043 | 1.1 |
| | schematic | 1.039 | 1.043 | 1.036 | |
| Vgs_boot at vin = 0 (V) | extracted | 1.664 | 1.509 | 1.814 | |
| Vgs_boot at vin = VDD (V) | extracted | 1.594 | 1.452 | 1.727 | |
| Cb charge time constant (ns) | extracted | 2.98 | 4.28 | 2.17 | |
| forward bias of charge's source junction (V) | extracted | 0.39 | 0.39 | 0.41 | |
| | schematic | 0.20 | 0.24 | 0.19 | |
| charge drawn on the turn-off edge at vin = VDD (pC) | extracted | 0.270 | 0.258 | 0.301 | |
| | schematic | 0.140 | 0.161 | 0.146 | |

The first cell, at commit 5f2ab55 with the ron bench of 70ad1f6, gave on the same edge 0.136, 0.134 and 0.149 pC extracted and 0.071, 0.090 and 0.075 pC on the schematic, where its stress was 1.115, 1.042 and 1.213 VDD. The charge figure sums the currents of both sources of the switch at vin = VDD over 3.5 ns from the falling edge of clk, so the current that the bench drives through main cancels. A scratch deck of one switch with a 0.02 ns step gave 0.140, 0.159 and 0.146 pC on the schematic, within 2 % of the bench.

The same run compared the hand figures with the tt run (checks/hand.tcl, which `make test` runs after signoff).

| figure | hand | ngspice | error |
|---|---|---|---|
| Ron at vin = 0 (ohm) | 88.2 | 92.2 | 4.3 % |
| Ron at vin = VDD (ohm) | 94.3 | 96.7 | 2.5 % |
| Vgs_boot at vin = 0 (V) | 1.737 | 1.664 | 4.4 % |
| Vgs_boot at vin = VDD (V) | 1.648 | 1.594 | 3.3 % |
| Cb charge time constant (ns) | 2.84 | 2.98 | 4.9 % |

Both planted faults were caught in the same run. boot_cap_quarter raised the worst Ron at ss_hot to 239 ohm, and boot_node_shorted failed LVS. The hand equations put the worst Ron with a quarter Cb at 195 ohm, under the limit, because they underestimate the gate-side parasitics that the layout adds. That prediction is kept as the listed miss size-10.5 in tests/misses.txt.

The ron bench was run once more on the extracted tt netlist with the maximum time step halved from 0.2 ns to 0.1 ns (ngspice outside signoff, same deck, commit 70ad1f6). Ron moved by 0.008 %, the charge time constant by 0.12 %, the stress figure by 0.009 % and the turn-off charge by 0.07 %.

gate_hold has two roles, and the ron bench exercises only one of them. On the turn-off edge it pulls gate_ctl after the falling bottom plate, which the stress rule and the ron bench's turn-off edge at vin = VDD both see. During the on phase at vin = VDD it is the only device that holds gate_ctl at the bottom plate, because gate_down then has its gate and its source both at VDD and is off. Without it gate_ctl floats there and connect is held on only by the charge on gate_ctl. No bench exercises that holding role yet. The ron bench's on phase is about 190 ns with a steady input, over which a floating gate_ctl does not move, which is why gate_hold drawn at four times its length survived as a planted change (tests/misses.txt). A bench that steps the input while the switch is on at VDD, or holds it on far longer, would exercise it.

The source of charge is p+ at vdd in the n-well on boot_top, so that junction is forward-biased whenever boot_top sits below vdd, by up to 0.41 V in the runs above and 0.42 V at the crossings. For a junction of this size the kit's p+/n-well diode model gives 9 nA at 0.42 V and 85 C (an ngspice operating point run outside the project). The peak lasts only through the edges, and no row is affected. The ron bench prints the figure as well_forward_v so that a change that raises it is seen.

## Power-up

The stage's startup bench powers the stage up from every node at 0 V with vdd ramping over 1 us and en tied to it (doc/stage.md, "Start-up"), and prints the peak forward bias of the four charge devices' source junctions and the charge through them. In normal operation the junction is forward-biased by up to 0.42 V on the turn-off edges (Results above). At power-up a switch that turns off while its Cb is partly charged drops boot_top to about Cb's voltage, and the junction then sees vdd less that voltage. With the switches enabled from en, that reached 0.84 V at ff_cold (vdd 1.17 V, Cb 0.31 V, 591 ns into the ramp), 0.57 V at tt and 0.52 V at ss_hot after extraction, and 0.75 V at the slow cold crossings (signoff run of commit 4baf68f and crossing runs of commit 2a274d3). Past about 0.6 V the junction injects into the substrate, although the charge through it stayed at 0.1 fC in the whole run.

The stage now keeps S1 and S3 disabled until the preset falls (run = NOR(enb, preset)), so each Cb is full, from its charge device, before its switch first closes. The peak then comes while vdd is still under about 0.9 V, where the logic has not resolved and the switches toggle partly:

| corner | power-up, before (V) | power-up, with run (V) | charge, with run (fC) | after a burst (V) |
|---|---|---|---|---|
| tt | 0.571 | 0.564 | 0.15 | 0.380 |
| ss_hot | 0.516 | 0.499 | 2.68 | 0.384 |
| ff_cold | 0.837 | 0.596 | −0.004 | 0.394 |

Figures from the signoff runs of commits 4baf68f (before) and a2a2697 (with run), extracted. ff_cold meets 0.6 V with no margin. A supply-level detector that holds run low until vdd is up would give a margin, and it was not built (design review, case SU17).
