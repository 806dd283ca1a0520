* burst: output common mode and each sample's output change over a run of full-scale samples
* en rises @EN_DELAY_NS@ ns after a rise of p1 and the input stays at vcm until
* period @FIRST@. From then on the differential input alternates between -FS
* and +FS for @SAMPLES@ samples, with the clocks running as in the loop. The
* clocks and en come from 300 ohm, the inputs from 100 ohm and vcm and vcmx
* from 50 ohm.
.param vcmx = @VCMX@
.csparam vdd_v = {vdd}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_drive 0 {vdd/2}
Rcm vcm_drive vcm 50
Vcmx vcmx_drive 0 {vcmx}
Rcmx vcmx_drive vcmx 50
Ven en_drive 0 pwl(0 0 @EN@ 0 @EN_HIGH@ {vdd})
Ren en_drive en 300

* REFERENCE MIRROR
Vreference reference 0 {vdd}
Ireference mirror 0 @IBIAS@
Xdiode mirror mirror reference reference @PMOS@ w=4 l=2
Xmirror ibias mirror vdd vdd @PMOS@ w=4 l=2

* CLOCKS
Vphase1 phase1 0 pulse(0 1 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase1d phase1d 0 pulse(0 1 @START_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2 phase2 0 pulse(0 1 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2d phase2d 0 pulse(0 1 @SECOND_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Bp1 p1_drive 0 V = v(vdd) * v(phase1)
Bp1d p1d_drive 0 V = v(vdd) * v(phase1d)
Bp2 p2_drive 0 V = v(vdd) * v(phase2)
Bp2d p2d_drive 0 V = v(vdd) * v(phase2d)
Rp1 p1_drive p1 300
Rp1d p1d_drive p1d 300
Rp2 p2_drive p2 300
Rp2d p2d_drive p2d 300

* INPUT
* The sign of each sample, changed 20 ns into the p2 before it.
Vsign sign 0 pwl(@SIGNS@)
Bvinp vinp_drive 0 V = v(vdd) * (0.5 + @HALF_SWING@ * v(sign))
Bvinn vinn_drive 0 V = v(vdd) * (0.5 - @HALF_SWING@ * v(sign))
Rvinp vinp_drive vinp 100
Rvinn vinn_drive vinn 100

Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@

* PRESET
* The burst starts at least @SETTLE_PERIODS@ periods after the preset's fall, or the
* run is void.
let half_v = vdd_v / 2
meas tran preset_fall when v(xdut.preset)=$&half_v fall=1 to=@PRESET_BY@
let preset_fall_ns = 1e9 * preset_fall
echo "preset_fall_ns = $&preset_fall_ns"

* SAMPLES
* The differential output and its common mode at the nominal fall of each
* p2, from the one before the first sample. The ideal change of a sample is
* a1 times its differential input, and the error is given over a full-scale
* step.
let output = v(voutp) - v(voutn)
let common_mode = (v(voutp) + v(voutn)) / 2
let step_v = @A1@ * 2 * @HALF_SWING@ * vdd_v
let error_v = 0
let drift_v = 0
let common_v = 0
@SAMPLES_READ@
* A preset that has not fallen leaves preset_fall, and so the sample error,
* undefined.
let sample_error_pct = 100 * error_v / step_v + 0 * preset_fall
let drift_pct = 100 * drift_v / step_v
let cm_pct = 100 * common_v / vdd_v
echo "sample_error_pct = $&sample_error_pct"
echo "drift_pct = $&drift_pct"
echo "cm_pct = $&cm_pct"

* OUTPUT RANGE
meas tran high_v max v(voutp) from=@FIRST_FROM@ to=@STOP@
meas tran probe max v(voutn) from=@FIRST_FROM@ to=@STOP@
if probe > high_v
  let high_v = probe
end
meas tran low_v min v(voutp) from=@FIRST_FROM@ to=@STOP@
meas tran probe min v(voutn) from=@FIRST_FROM@ to=@STOP@
if probe < low_v
  let low_v = probe
end
let high_vdd = high_v / vdd_v
let low_vdd = low_v / vdd_v
echo "high_vdd = $&high_vdd"
echo "low_vdd = $&low_vdd"

* DEVICE STRESS
@STRESS@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
