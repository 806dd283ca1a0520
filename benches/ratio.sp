* ratio: integrator coefficient Cs/Ci of the stage from the charge of one integration
* The clock runs @SLOWDOWN@ times slower than the stage's, so each
* integration settles fully. A zero-input integration comes first, and its
* output change, which the switches' charge injection and any offset make,
* is taken from that of the full-scale sample that follows.
.param vcmx = @VCMX@
.csparam vdd_v = {vdd}
.param half_swing = @HALF_SWING@
.csparam half_swing_v = {half_swing}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ven en 0 pwl(0 0 1n 0 2n {vdd})
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))

* CLOCKS
Vphase1 phase1 0 pulse(0 1 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase1d phase1d 0 pulse(0 1 @START_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2 phase2 0 pulse(0 1 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2d phase2d 0 pulse(0 1 @SECOND_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Bp1 p1 0 V = v(vdd) * v(phase1)
Bp1d p1d 0 V = v(vdd) * v(phase1d)
Bp2 p2 0 V = v(vdd) * v(phase2)
Bp2d p2d 0 V = v(vdd) * v(phase2d)

* INPUT
Vwindow window 0 pwl(0 0 @STEP_ON@ 0 @STEP_ON_END@ 1 @STEP_OFF@ 1 @STEP_OFF_END@ 0)
Bvinp vinp 0 V = v(vdd) * (0.5 + half_swing * v(window))
Bvinn vinn 0 V = v(vdd) * (0.5 - half_swing * v(window))

Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@

* CHARGE TRANSFER
* The output is read in p1, when Ci holds it, before and after each
* integration.
let output = v(voutp) - v(voutn)
meas tran first avg output from=@FIRST_FROM@ to=@FIRST_TO@
meas tran second avg output from=@SECOND_FROM@ to=@SECOND_TO@
meas tran third avg output from=@THIRD_FROM@ to=@THIRD_TO@
let idle_v = second - first
let value = abs((third - second) - idle_v) / (2 * half_swing_v * vdd_v)
echo "value = $&value"
echo "idle_v = $&idle_v"

* DEVICE STRESS
@STRESS@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
