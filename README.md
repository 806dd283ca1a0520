# prasc

prasc sizes, draws and signs off a switched-capacitor integrator stage for a burst-powered audio delta-sigma loop (20 kHz band, fclk = 2.56 MHz, OSR 64). The stage is a fully differential SC integrator with coefficient a1 = Cs/Ci = 0.8587, whose input is sampled by clock-bootstrapped switches. It is built on SKY130 at 1.8 V and on SG13G2 at 1.2 V from the same Tcl sources.

size/size.tcl turns the locked specification (spec/KIT.tcl) and a dict of kit parameters (size/kits/KIT.tcl, characterised from the kit's own models by size/characterise.tcl) into device sizes and a report of the predicted figures. The switches' equations are in size/switch.tcl, the op-amp's in size/opamp.tcl, the capacitor array's in size/caps.tcl and the stage's (S3, the logic, the settling budget) in size/stage.tcl, the start-up prediction in size/startup.tcl, the standby leakage path by path in size/standby.tcl, and size/size.tcl is the driver that reads the dicts and writes the sizes and the report. size/netlist.tcl writes the schematic netlists and the ngspice testbenches from those sizes. Magic Tcl scripts under layout/ draw every leaf cell from the same sizes, with Magic's own device generators and our own wiring, wells and guard rings, layout/tile.tcl and layout/opamp.tcl assemble the boot_switch, cap_array and opamp cells, and layout/stage.tcl places and routes the whole stage, sc_integrator, from them. Each writes GDS and LEF.

On SKY130 the bootstrapped sampling switch (doc/boot_switch.md), the op-amp (doc/opamp.md), the capacitor array (doc/cap_array.md) and the whole stage (doc/stage.md) are built. The SG13G2 kit follows. Everything that is not built or not met yet is listed in signoff/pending, which `make test` prints.

## Use

On a fresh machine with the tools below:

    make          # sizes, netlists, benches and layouts (KIT=sky130, the default for now)
    make test     # unit tests, the ring check, `signoff run` for each configuration, then signoff/pending

Build outputs go to build/KIT/ and are never committed, except views/sky130/sc_integrator.lef, a copy of the LEF that `make` writes from layout/stage.tcl, which signoff holds to the one just built. `make kits` characterises the kit again and rewrites size/kits/KIT.tcl.

The unit tests (tcltest, and Python's unittest for the ring check, under tests/) close with a line 'N passed, N failed'. A case that is known to fail stays in and is listed with its reason in tests/misses.txt, and only a failure that is not listed fails the run. tests/misses.txt also lists planted changes that no check catches, as survivors. `make rings` runs the ring check (checks/rings.py) on the built GDS: every active unit of the capacitor array needs a neighbouring unit on each side, and every transistor of the switch, the op-amp and the stage (its plain switches, keepers and logic among them) must lie inside a closed tap ring. Four benches are commands of our own that signoff runs on its netlists, because an extracted netlist numbers its devices and they read devices or waveforms: the deadstart bench (checks/branches.tcl) finds each branch of the op-amp by its nets before it runs ngspice, the startup bench (checks/startup.tcl) finds the charge devices' junctions and counts the start-up cycles from the waveforms, the loop bench (checks/loop.tcl) moves the gate of the op-amp's CMFB device onto a port of its own to break the common-mode loop, and the hand bench (checks/hand.tcl) holds each hand figure of the size report against ngspice on the extracted stage at tt.

## Documents

| document | contents |
|---|---|
| doc/boot_switch.md | the bootstrapped switch, its sizing and its signed-off figures |
| doc/opamp.md | the op-amp, its sizing and its figures |
| doc/cap_array.md | the capacitor array, its pattern, its figures and the ring check |
| doc/stage.md | the stage: plain switches, S3, enable and preset logic, its benches and figures |
| doc/design_review.rst | the cases found by the design reviews, with their fixes and covers |
| doc/crossings.md | the shortest benches at the corner crossings, run outside CI |
| doc/ci_time.md | the time of a CI run on two cores |

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib and tcltest | sizing, netlisting, tests |
| ngspice 45 | testbenches and kit characterisation |
| Magic with the kit's tech files | layout and extraction |
| Netgen, KLayout | LVS and DRC, run by signoff |
| python3 with the klayout module | the ring check and its tests |
| signoff | the project's sign-off |
| make, patch | the flow, planted faults |

The kits are read from $PDK_ROOT (sky130A and ihp-sg13g2). .ci/run installs the Debian packages (tcl, tcllib, make, patch, git) and stops with an error when one of the EDA tools, or python3's klayout module, is missing.

## Sign-off

Sign-off is the installed command `signoff`, which the project needs and does not contain. `make test` runs `signoff run signoff/sc_integrator_KIT.toml` whole on what `make` has just built. It runs the kit's DRC, LVS and parasitic extraction, simulates the project's testbenches on the extracted netlists at tt, ss_hot and ff_cold, and holds every figure against the locked limits in signoff/sc_integrator_KIT.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

LVS on both kits is signoff's comparison of Magic's extraction with the schematic by Netgen. The KLayout LVS deck of SG13G2 is not run by the project.

The specification files spec/*.tcl and signoff/*.limits.toml are copies of the locked specification and are never edited here. They are refreshed with `rsync -rl --exclude pending` from the lock.
