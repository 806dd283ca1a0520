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
| gate_hold | NMOS, substrate | gate_ctl to boot_bottom, gate on gate | holds connect on while the input is high |
| cascode, discharge | NMOS, substrate | gate to vss, gates vdd and ckb | discharges the gate, with cascode keeping discharge within VDD |
| follow | NMOS, isolated p-well | vin to boot_bottom, gate on gate | lifts the bottom plate and the well to vin |
| main | NMOS, isolated p-well | vin to vout, gate on gate | the switch |

The isolated p-well of main and follow is the net boot_bottom itself. It sits in a deep n-well tied to vdd. While the switch is off, bottom holds the well at vss, and while it is on, follow holds it at vin, so the body of main is on its source in both phases and Ron does not rise with the input. Because the well is the bottom-plate net, it follows the source with exactly the RC of the bottom plate, and no separate body switch can lag the gate.

The n-well of charge, connect and gate_up is tied to boot_top, which rises to 2 VDD. It is kept apart from the deep n-well and its vdd ring.

## Operation

While clk is low, ckb is high. bottom and discharge pull the bottom plate and the gate to vss, gate_up holds gate_ctl at boot_top so connect is off, and charge, whose gate is at vss, charges Cb to VDD. When clk rises, ckb falls and ck rises. gate_down pulls gate_ctl to the bottom plate, connect turns on and the gate rises to boot_top. main and follow then conduct, the bottom plate rises to vin and lifts boot_top and the gate by the same amount. charge is off in this phase because its gate equals its source (boot_top). When clk falls, discharge and bottom pull the gate and the bottom plate down, and gate_up turns connect off.

The bootstrapped Vgs is a little below VDD and falls slowly as vin rises, because Cb shares its charge with the gate side and with the parasitics of the boosted node. The sizing section gives the expression that size.tcl uses.

## Departures from the first plan

The first plan drove an NMOS charging device from a cross-coupled charge pump, and offered two ways of switching the well. Schematic runs of the ron bench at tt, ss_hot and ff_cold (scratch decks of the same topology, before size.tcl existed) showed three faults, each fixed in the circuit.

- The charge pump overstressed its own devices at start-up. The pumped gate of the NMOS charging device reaches 2 VDD while Cb is still nearly empty, so its Vgs reached 1.33 VDD in the first cycles, and a pump node that starts at 0 V is driven below ground by the first falling clock edge. We replaced the pump and the NMOS by the PMOS charge, whose gate is the switch gate. It needs no start-up cycles of its own, it pulls boot_top fully to VDD, and its Vgs and Vgd stay within VDD in both phases. On the turn-off edge it relies on the bottom plate falling as fast as the gate, which size.tcl enforces.
- The well is taken from the bottom plate, as the plan allowed, so the well-to-bottom-plate RC ratio of DR5 is 1 by construction.
- On the turn-on edge the bottom plate floats between the moment bottom opens and the moment follow conducts. The charge drawn by the gate and the clock edges coupled into the floating Cb pushed it to −0.45 V, so gate_down saw Vgs of ck minus a negative bottom plate, up to 1.24 VDD. hold_cap, a MIM from the bottom plate to vss, absorbs that charge. size.tcl sizes it so the predicted dip stays within 5 % of VDD at every corner. Its cost is more charge drawn from vin each cycle, which the driving stage supplies along with the charge of Cb's bottom plate.

## Sizing

size.tcl sizes the switch at ss_hot with capacitors high and takes every width and capacitor from the rules below. The routing parasitics in its node estimates come from the extracted layout of this cell.

| rule | limit |
|---|---|
| worst Ron over seven input levels from 0 to VDD | ron_max / 1.25 |
| Ron spread predicted from Vgs_boot(vin) | half of ron_spread |
| Vgs_boot at vin = VDD | at least 0.9 VDD |
| Cb charge time constant | a tenth of the off phase |
| bottom-plate dip on the turn-on edge, (Cg + Cbody)·VDD/2 over the bottom-plate node, at every corner | 5 % of VDD |
| width of bottom over width of discharge | at least 2 |

Because the body of main is on boot_bottom, the gate's capacitance to the channel and the body moves with vin and adds no slope to Vgs_boot. Charge conservation then gives

    Vgs_boot = ((Cb + Ct)·VDD − (Ct + Cg)·vin) / (Cb + Ct + Cg + Cbody)

with Cg the overlap onto vin and vout and Cbody the rest of the gate side. The last rule comes from the review of this change. On the turn-off edge the bottom plate must fall at least as fast as the gate empties, or boot_top stays near vin + VDD over an empty gate and charge and gate_up see more than VDD.

With these rules the spread rule sets Cb. The sizes from `make` at commit b865712 are:

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| main | 9.0 | 0.15 | 3 |
| follow | 1.8 | 0.15 | 1 |
| bottom | 2.0 | 0.15 | 1 |
| charge | 1.0 | 0.15 | 1 |
| connect | 2.0 | 0.15 | 1 |
| cascode, discharge | 1.0 | 0.15 | 1 |
| gate_up, gate_down, gate_hold | 0.5 | 0.15 | 1 |
| boot_cap | 19.01 x 19.01 MIM, 827 fF at ss_hot | | |
| hold_cap | 11.135 x 11.135 MIM | | |

The cell is 51.56 by 44.54 um (2314 um²).

## Results

The figures below are from `taskset -c 0,1 bash .ci/run` on a clean clone of commit b865712, whose `signoff run signoff/sc_integrator_sky130.toml` simulated the ron bench on the extracted netlist.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| worst Ron (ohm) | 96.5 | 142.0 | 64.7 | 200 |
| Ron spread (%) | 4.75 | 5.03 | 4.44 | 15 |
| largest \|Vgs\| or \|Vgd\| over VDD | 1.048 | 1.050 | 1.044 | 1.1 |
| Vgs_boot at vin = 0 (V) | 1.666 | 1.510 | 1.816 | |
| Vgs_boot at vin = VDD (V) | 1.596 | 1.454 | 1.730 | |
| Cb charge time constant (ns) | 3.20 | 4.65 | 2.30 | |
| forward bias of charge's source junction (V) | 0.41 | 0.42 | 0.41 | |

The same run compared the hand figures with the tt run (checks/hand.tcl, which `make test` runs after signoff).

| figure | hand | ngspice | error |
|---|---|---|---|
| Ron at vin = 0 (ohm) | 88.1 | 92.1 | 4.4 % |
| Ron at vin = VDD (ohm) | 94.1 | 96.5 | 2.5 % |
| Vgs_boot at vin = 0 (V) | 1.739 | 1.666 | 4.4 % |
| Vgs_boot at vin = VDD (V) | 1.649 | 1.596 | 3.3 % |
| Cb charge time constant (ns) | 3.13 | 3.20 | 2.3 % |

Both planted faults were caught in the same run. boot_cap_quarter raised the worst Ron at ss_hot to 238 ohm, and boot_node_shorted failed LVS. The hand equations put the worst Ron with a quarter Cb at 194 ohm, under the limit, because they underestimate the gate-side parasitics that the layout adds. That prediction is kept as the listed miss size-10.5 in tests/misses.txt.

The ron bench was run once more on the extracted tt netlist with the maximum time step halved from 0.2 ns to 0.1 ns (ngspice outside signoff, same deck). Ron moved by 0.002 %, the charge time constant by 0.09 % and the stress figure by 0.006 %.

The source of charge is p+ at vdd in the n-well on boot_top, so that junction is forward-biased whenever boot_top sits below vdd, by up to 0.42 V in the runs above. For a junction of this size the kit's p+/n-well diode model gives 9 nA at 0.42 V and 85 C (an ngspice operating point run outside the project). The peak lasts only through the edges, and no row is affected. The ron bench prints the figure as well_forward_v so that a change that raises it is seen.
