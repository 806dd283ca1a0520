* startup: cycles after en rises until every bootstrap capacitor and the output common mode settle
* The first run powers up: every node starts at 0 V and vdd ramps with en
* tied to it and the clocks running, so every capacitor of the bootstrap
* network and Ci start empty. The second run follows a full-scale burst:
* en falls while the outputs sit at the ends of their swing and rises again
* @OFF_PERIODS@ periods later, with @OFFSET_MV@ mV of op-amp input offset from the
* burst on. The third run is a transient of its own from the operating point
* with vdd up and en low, where the outputs have drifted from the CMFB's
* sample nodes; en rises inside the first p1 and the run lasts @DOWN_CYCLES@ periods.
* The fourth run follows in the same transient: one full-scale sample, then
* en falls inside the next p2 and rises inside the p2 a period later, and
* the run lasts @RESTART_CYCLES@ periods from there.
* checks/startup.tcl samples the waveforms written here.
.param vcmx = @VCMX@
.csparam vdd_v = {vdd}

* SAMPLE SCHEDULE
.param sample_period = @PERIOD@
.param sample_cycles = @CYCLES@
.param boot_p1d_first = @START_D@
.param boot_p2d_first = @SECOND_D@
.param cm_p2_fall_first = @P2_FALL@
.param run1_from = 0
.param run2_from = @EN_ON@
.param run3_from = @DOWN_ON@
.param run1_to = @RUN1_TO@
.param run2_to = @STOP@
.param run3_to = @DOWN_STOP@
.param run4_from = @RESTART_OFF@
.param run4_on = @RESTART_ON@
.param run4_to = @RESTART_STOP@

* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0
Bvcm vcm 0 V = v(vdd) / 2
Bvcmx vcmx 0 V = {vcmx/vdd} * v(vdd)
Venable enable 0 pwl(0 1 @EN_OFF@ 1 @EN_OFF_END@ 0 @EN_ON@ 0 @EN_ON_END@ 1)
Ben en 0 V = v(vdd) * v(enable)
* The reference block feeds ibias from a PMOS mirror, which gives its
* current only with headroom.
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
* Zero except for the burst's two samples.
Vwindow window 0 pwl(0 0 @BURST_ON@ 0 @BURST_ON_END@ 1 @REMAINDER_ON@ 1 @REMAINDER_ON_END@ @REMAINDER@
+ @ZERO_ON@ @REMAINDER@ @ZERO_ON_END@ 0)
Bvinp vinp 0 V = v(vdd) * (0.5 + @HALF_SWING@ * v(window))
Bvinn vinn 0 V = v(vdd) * (0.5 - @HALF_SWING@ * v(window))

* OP-AMP OFFSET
* A current between the folding nodes stands for an input offset of
* 2 I / gm; I is set with the largest gm of the input pair over the
* corners, so the offset is at least @OFFSET_MV@ mV at every corner.
Ioffset xdut.xamp.fold_n xdut.xamp.fold_p pwl(0 0 @BURST_ON@ 0 @BURST_ON_END@ @OFFSET_CURRENT@)

Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic

* WAVEFORMS
@WAVEFORMS@
set wr_singlescale
set wr_vecnames
wrdata startup.txt @VECTORS@

* DEVICE STRESS
@STRESS_RUN1@
let stress = stress_v / vdd_v
echo "stress = $&stress"
@STRESS_RUN2@
let stress = stress_v / vdd_v
echo "stress = $&stress"

* FROM POWER-DOWN, AND A RESTART AFTER A SAMPLE
* vdd is up and en low at the operating point, the input at vcm and the
* offset off.
alter @vdd[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
alter @venable[pwl] = [ 0 0 @DOWN_ON@ 0 @DOWN_ON_END@ 1 @RESTART_OFF@ 1 @RESTART_OFF_END@ 0 @RESTART_ON@ 0 @RESTART_ON_END@ 1 ]
alter @vwindow[pwl] = [ 0 0 @RESTART_IN@ 0 @RESTART_IN_END@ 1 @RESTART_OUT@ 1 @RESTART_OUT_END@ 0 ]
alter @ioffset[pwl] = [ 0 0 1 0 ]
tran @STEP@ @RESTART_STOP@ 0 @MAXSTEP@
@WAVEFORMS@
wrdata powerdown.txt @VECTORS@
@STRESS_RUN3@
let stress = stress_v / vdd_v
echo "stress = $&stress"
@STRESS_RUN4@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
