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

The bootstrapped Vgs is not exactly VDD because Cb shares its charge with the gate side. Charge conservation gives

    Vgs = ((Cb + Ct)·VDD − (Ct + Cg)·vin) / (Cb + Ct + Cg)

where Ct is the parasitic of the boosted node to fixed nodes and Cg that of the gate side. size.tcl sizes Cb against both Ron at vin = VDD and the spread of Ron over the input range.

## Departures from the first plan

The first plan drove an NMOS charging device from a cross-coupled charge pump, and offered two ways of switching the well. Schematic runs of the ron bench at tt, ss_hot and ff_cold (scratch decks of the same topology, before size.tcl existed) showed three faults, each fixed in the circuit.

- The charge pump overstressed its own devices at start-up. The pumped gate of the NMOS charging device reaches 2 VDD while Cb is still nearly empty, so its Vgs reached 1.33 VDD in the first cycles, and a pump node that starts at 0 V is driven below ground by the first falling clock edge. We replaced the pump and the NMOS by the PMOS charge, whose gate is the switch gate. It needs no start-up cycles of its own, it pulls boot_top fully to VDD, and its Vgs and Vgd stay within VDD in both phases.
- The well is taken from the bottom plate, as the plan allowed, so the well-to-bottom-plate RC ratio of DR5 is 1 by construction.
- On the turn-on edge the bottom plate floats between the moment bottom opens and the moment follow conducts. The charge drawn by the gate and the clock edges coupled into the floating Cb pushed it to −0.45 V, so gate_down saw Vgs of ck minus a negative bottom plate, up to 1.24 VDD. hold_cap, a MIM of about 100 fF from the bottom plate to vss, holds the dip under 0.1 V. Its cost is a little more charge drawn from vin each cycle, which the driving stage supplies along with the charge of Cb's bottom plate.
