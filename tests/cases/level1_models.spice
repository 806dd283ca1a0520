* Level-1 stand-ins that carry the kit's device names and its wrapping of
* one M device, so the branch reader can be run without the kit.
.model level1_nmos nmos level=1 vto=0.5 kp=100u
.model level1_pmos pmos level=1 vto=-0.8 kp=40u
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b level1_nmos l={l*1u} w={w*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1
msky130_fd_pr__pfet_01v8 d g s b level1_pmos l={l*1u} w={w*1u}
.ends
