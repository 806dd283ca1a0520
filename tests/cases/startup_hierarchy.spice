* a stage with one bootstrapped switch below it, as the schematic nests it
.subckt stage vdd vss vin out
Xsw vin out vdd vss switch
Xload out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends stage
.subckt switch vin vout vdd vss
Xcharge boot_top gate vdd boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xconnect gate gate_ctl boot_top boot_top sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xmain vin gate vout vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends switch
