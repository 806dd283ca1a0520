* the same stage extracted flat, the charge device drawn with drain and
* source swapped
.subckt stage vdd vss vin out
X0 vdd xsw_gate xsw_boot_top xsw_boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xsw_gate xsw_gate_ctl xsw_boot_top xsw_boot_top sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 vin xsw_gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X3 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends stage
