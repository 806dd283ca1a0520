# Corner crossings

The locked corners are tt, ss_hot (ss, 1.62 V, 85 C, capacitors high) and ff_cold (ff, 1.98 V, −40 C, capacitors low). The specification's ranges also allow the crossings below, so the shortest bench of each block is run once at each of them, outside CI, on the extracted netlist. signoff/crossings_sky130.toml names them, and `signoff sim signoff/crossings_sky130.toml BENCH` runs one bench at all of them.

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | −40 | nominal |
| ff_hot_low | ff | 1.62 | 85 | nominal |
| ss_caps_low | ss | 1.62 | 85 | low |
| ff_caps_high | ff | 1.98 | −40 | high |

## Bootstrapped switch

The ron bench on the extracted boot_switch, from `signoff sim signoff/crossings_sky130.toml ron` on the tree of commit b865712 with the sizes in doc/boot_switch.md. Every figure meets its row, so no case was added.

| crossing | worst Ron (ohm) | Ron spread (%) | largest \|Vgs\| or \|Vgd\| over VDD | well_forward_v (V) |
|---|---|---|---|---|
| tt, for reference | 96.5 | 4.75 | 1.048 | 0.41 |
| ss_cold | 98.8 | 6.47 | 1.070 | 0.40 |
| ff_hot_low | 114.7 | 5.76 | 1.038 | 0.36 |
| ss_caps_low | 147.6 | 6.76 | 1.050 | 0.45 |
| ff_caps_high | 63.1 | 3.31 | 1.044 | 0.36 |
| limit | 200 | 15 | 1.1 | |

The slow, cold crossing gives the highest stress, 1.070 VDD, with a margin of 3 % to the limit. The op-amp, the capacitor array and the stage are not built yet, and their crossings stand in signoff/pending.
