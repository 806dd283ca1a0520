* caps: Cs/Ci of each half of the capacitor array, from AC currents into the summing nodes
* Each summing node and each Cs top plate is held by a source whose
* current is read, so the plates' capacitance to ground does not enter.
* S4 joins a half's Cs top plate to its summing node while the charge
* moves, so each capacitance is the sum of the currents into both. One
* bottom plate is driven at a time, and the figures of each run are kept
* in variables because the next analysis starts a new plot. The plates
* sit at the stage's operating point, summing nodes and Cs top plates at
* vcmx and the rest at vdd/2.
.param vcmx = @VCMX@

Vsump sump 0 {vcmx}
Vsumn sumn 0 {vcmx}
Vtopp topp 0 {vcmx}
Vtopn topn 0 {vcmx}
Vcsp csp 0 {vdd/2} ac 0
Vcsn csn 0 {vdd/2} ac 0
Voutp outp 0 {vdd/2} ac 0
Voutn outn 0 {vdd/2} ac 0
Vss vss 0 0
Xdut sump sumn topp topn csp csn outp outn vss cap_array

.control
set noaskquit
let omega = 2 * pi * @FREQ@
set omega_v = "$&omega"

* P HALF
alter @vcsp[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let cs = mag(i(vsump) + i(vtopp)) / $omega_v
set cs_p = "$&cs"
alter @vcsp[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let ci = mag(i(vsump) + i(vtopp)) / $omega_v
set ci_p = "$&ci"
alter @voutp[acmag] = 0

* N HALF
alter @vcsn[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let cs = mag(i(vsumn) + i(vtopn)) / $omega_v
set cs_n = "$&cs"
alter @vcsn[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let ci = mag(i(vsumn) + i(vtopn)) / $omega_v
set ci_n = "$&ci"

* FIGURES
let ratio_p = $cs_p / $ci_p
let ratio_n = $cs_n / $ci_n
let cs_p_ff = 1e15 * $cs_p
let ci_p_ff = 1e15 * $ci_p
let cs_n_ff = 1e15 * $cs_n
let ci_n_ff = 1e15 * $ci_n
echo "ratio = $&ratio_p"
echo "ratio = $&ratio_n"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "cs_p_ff = $&cs_p_ff"
echo "ci_p_ff = $&ci_p_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "ci_n_ff = $&ci_n_ff"
.endc
.end
