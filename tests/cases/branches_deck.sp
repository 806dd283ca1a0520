* branches: the reader's sum of two fingers against the current of a series source
Vtop top 0 1.5
Vsense top a 0
Vb b 0 1.5
Vg g 0 1
Vss vss 0 0
Xdut a b g vss cell

.control
set noaskquit
tran 1n 10n
let branch = @current(sky130_fd_pr__nfet_01v8 g a vss)@
let sense = i(Vsense)
meas tran branch_mean avg branch from=5n to=10n
meas tran sense_mean avg sense from=5n to=10n
let branch_ua = 1e6 * branch_mean
let sense_ua = 1e6 * sense_mean
echo "branch_ua = $&branch_ua"
echo "sense_ua = $&sense_ua"
.endc
.end
