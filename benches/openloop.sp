* openloop: differential DC gain and input offset of the op-amp with the CMFB running
* Between the set-points the differential input moves by about a microvolt
* on inputs at 0.3 V, which the run's relative tolerance of 1e-4 cannot
* resolve, so this deck tightens it.
.options reltol=1e-7
.param vcmx = @VCMX@
.param servo = @SERVO@
.param source_resistance = 100
.param setpoint = {@SETPOINT@*vdd}
.csparam vdd_v = {vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias @IBIAS@
Ven en 0 {vdd}
Vpreset preset 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASED@ 0)
Vpresetb presetb 0 pwl(0 0 @RELEASE@ 0 @RELEASED@ {vdd})
Vp1 p1 0 pulse(0 {vdd} @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vp1b p1b 0 pulse({vdd} 0 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vp2 p2 0 pulse(0 {vdd} @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vp2b p2b 0 pulse({vdd} 0 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)

* SERVO
* The differential input follows the output's distance from the set-point,
* and the common mode of both inputs stays at vcmx.
* The target is zero under the preset, so the servo does not drive the
* pair against the held outputs, and then the output is held at +setpoint,
* at zero for the offset, and at -setpoint. The target ramps between them,
* because a step at this tolerance stalls the time step.
* Each input is a current into 100 ohm to ground, not a voltage source.
* A voltage source's current into the input pair's gates is C/h times what
* the outputs move between Newton iterations, so after a clock edge's
* breakpoint it missed abstol at every cut of the time step.
Vtarget target 0 pwl(0 0 @RELEASED@ 0 @RISEN@ {setpoint} @TURN@ {setpoint} @TURNED@ 0 @NULL@ 0 @NULLED@ {-setpoint})
Bdrive drive 0 V = servo*(v(target) - v(outp) + v(outn))
Binp 0 inp I = (vcmx + v(drive)/2)/source_resistance
Binn 0 inn I = (vcmx - v(drive)/2)/source_resistance
Rinp inp 0 {source_resistance}
Rinn inn 0 {source_resistance}

Cloadp outp 0 @LOAD@
Cloadn outn 0 @LOAD@
Xdut inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss opamp

.control
set noaskquit
tran 0.1n @STOP@ 0 @MAXSTEP@

* GAIN AND OFFSET
* Whole clock periods at the end of each set-point average out the CMFB's
* switching.
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
meas tran output_high avg output from=@HIGH_FROM@ to=@HIGH_TO@
meas tran input_high avg input from=@HIGH_FROM@ to=@HIGH_TO@
meas tran output_low avg output from=@LOW_FROM@ to=@LOW_TO@
meas tran input_low avg input from=@LOW_FROM@ to=@LOW_TO@
meas tran input_null avg input from=@NULL_FROM@ to=@NULL_TO@
meas tran output_null avg output from=@NULL_FROM@ to=@NULL_TO@
* Each half of the swing gives its own gain, printed for the record. Both
* must have the right sign, or no gain is printed and the run fails: a
* latched output or a reading below the solver's resolution is no figure.
let upper = (output_high - output_null) / (input_high - input_null)
let lower = (output_null - output_low) / (input_null - input_low)
let gain = (output_high - output_low) / (input_high - input_low)
let offset = 1000 * abs(input_null - output_null / gain)
echo "offset_mv = $&offset"
let upper_db = 20 * log10(abs(upper))
let lower_db = 20 * log10(abs(lower))
echo "gain_upper_db = $&upper_db"
echo "gain_lower_db = $&lower_db"
if upper > 0 & lower > 0
  let gain_db = 20 * log10(gain)
  echo "gain_db = $&gain_db"
else
  echo "openloop: the two halves of the swing give gains of $&upper and $&lower"
end

* OPERATING POINT
let output_sum = v(outp) + v(outn)
let input_sum = v(inp) + v(inn)
meas tran common avg output_sum from=@LOW_FROM@ to=@LOW_TO@
let common_mode = common / 2
echo "output_cm_v = $&common_mode"
meas tran summing avg input_sum from=@LOW_FROM@ to=@LOW_TO@
let input_cm = summing / 2
echo "input_cm_v = $&input_cm"
meas tran pin avg v(ibias) from=@LOW_FROM@ to=@LOW_TO@
echo "ibias_v = $&pin"
meas tran supply avg i(Vdd) from=@LOW_FROM@ to=@LOW_TO@
let supply_ua = -1e6 * supply
echo "supply_ua = $&supply_ua"

* DEVICE STRESS
@STRESS@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
