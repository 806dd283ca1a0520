* two fingers of one branch, one drawn with drain and source swapped as an
* extraction may give them, and three devices that are not the branch
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 vss g a vss sky130_fd_pr__nfet_01v8
+ w=2 l=1
X2 b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 a g vss a sky130_fd_pr__pfet_01v8 w=2 l=1
.ends cell
