* settle: output error of the stage at the fall of p2 after a full-scale input step
* en rises before the first clock. The preset comes in the fourth period
* and the common mode settles, then one full-scale differential sample is
* taken in period @STEP_CYCLE@. Its p2 stays high for @HOLD@ s after the
* instant at which it would fall, which gives the settled value in the
* same run.
.param vcmx = @VCMX@
.csparam vdd_v = {vdd}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ven en 0 pwl(0 0 @EN@ 0 @EN_HIGH@ {vdd})
* The reference block's PMOS mirror gives current only with headroom.
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))

* CLOCKS
* Each phase is a unit pulse scaled to vdd. From @HOLD_FROM@ p2 and p2d stay
* high and p1 and p1d low; both happen while p2 is high, so no edge moves.
Vphase1 phase1 0 pulse(0 1 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase1d phase1d 0 pulse(0 1 @START_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2 phase2 0 pulse(0 1 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2d phase2d 0 pulse(0 1 @SECOND_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Bp1 p1 0 V = v(vdd) * v(phase1) * (1 - u(time - @HOLD_FROM@))
Bp1d p1d 0 V = v(vdd) * v(phase1d) * (1 - u(time - @HOLD_FROM@))
Bp2 p2 0 V = v(vdd) * max(v(phase2), u(time - @HOLD_FROM@))
Bp2d p2d 0 V = v(vdd) * max(v(phase2d), u(time - @HOLD_FROM@))

* INPUT
* Zero until the p2 before the step's sample, full scale of sign @SIGN@ for
* one sample, then @AFTER@ times full scale from 20 ns into the step's p2.
Vwindow window 0 pwl(0 0 @STEP_ON@ 0 @STEP_ON_END@ @SIGN@ @STEP_OFF@ @SIGN@ @STEP_OFF_END@ @AFTER@)
Bvinp vinp 0 V = v(vdd) * (0.5 + @HALF_SWING@ * v(window))
Bvinn vinn 0 V = v(vdd) * (0.5 - @HALF_SWING@ * v(window))

Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@

* ERROR AT THE FALL OF P2
let output = v(voutp) - v(voutn)
meas tran before avg output from=@BEFORE_FROM@ to=@BEFORE_TO@
meas tran at_fall find output at=@FALL@
meas tran settled avg output from=@SETTLED_FROM@ to=@STOP@
let step_v = settled - before
let error_pct = 100 * abs((at_fall - settled) / step_v)
echo "error_pct = $&error_pct"
echo "step_v = $&step_v"

* SLEWING AND LINEAR SETTLING
* Instants, from the rise of p2, at which the remaining error falls to the
* size report's handover from slewing and to 2 % of the step, for the hand
* comparison.
let remaining = abs((output - settled) / step_v)
meas tran handover_at when remaining=@HANDOVER@ fall=last from=@SECOND_STEP@ to=@FALL@
meas tran two_pct_at when remaining=0.02 fall=last from=@SECOND_STEP@ to=@FALL@
let slew_ns = 1e9 * (handover_at - @SECOND_STEP@)
let two_pct_ns = 1e9 * (two_pct_at - @SECOND_STEP@)
echo "slew_ns = $&slew_ns"
echo "two_pct_ns = $&two_pct_ns"

* HOLD
* The stage holds its output through p1. The last @HOLD_WINDOW@ ns of the p1 of
* periods @HOLD_CYCLES@, after the preset and before the step's sample, are read
* at zero input, and the largest peak-to-peak swing of the differential
* output is given over the step.
let half_v = vdd_v / 2
let common_mode = (v(voutp) + v(voutn)) / 2
@HOLD_READ@
let hold_pct = 100 * abs(hold_v / step_v)
let hold_cm_mv = 1e3 * hold_cm_v
echo "hold_pct = $&hold_pct"
echo "hold_cm_mv = $&hold_cm_mv"

* ACTIVE CURRENT
* vdd also feeds ibias, so its current is the stage's vdd and ibias pins.
meas tran supply avg i(Vdd) from=@CYCLE_FROM@ to=@CYCLE_TO@
let idd_ua = -1e6 * supply
echo "idd_ua = $&idd_ua"
let output_sum = v(voutp) + v(voutn)
meas tran common avg output_sum from=@BEFORE_FROM@ to=@BEFORE_TO@
let output_cm = common / 2
echo "output_cm_v = $&output_cm"

* DEVICE STRESS
@STRESS@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
