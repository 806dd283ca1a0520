* standby: current into vdd and ibias with en low and the clocks running
* The stage runs first with en high. ibias comes from a PMOS mirror whose
* output device hangs on the stage's vdd, while its diode has a supply of
* its own, so vdd's current is the stage's vdd and ibias pins together.
* The charge that the clock drivers put into the clock pins is printed
* apart, as the mean of each driver's sourced current.
.csparam vdd_v = {vdd}
.param vcmx = @VCMX@

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ven en 0 pwl(0 0 1n 0 2n {vdd} @OFF@ {vdd} @OFF_END@ 0)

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
Vp1 p1_drive p1 0
Vp1d p1d_drive p1d 0
Vp2 p2_drive p2 0
Vp2d p2d_drive p2d 0

Vvinp vinp 0 {vdd/2}
Vvinn vinn 0 {vdd/2}
Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@

* CURRENT
meas tran active avg i(Vdd) from=@ACTIVE_FROM@ to=@ACTIVE_TO@
let active_ua = -1e6 * active
echo "active_ua = $&active_ua"
meas tran standby avg i(Vdd) from=@AVERAGE_FROM@ to=@STOP@
let idd_na = -1e9 * standby
echo "idd_na = $&idd_na"
meas tran pin avg i(Vreference) from=@AVERAGE_FROM@ to=@STOP@
let reference_ua = -1e6 * pin
echo "reference_ua = $&reference_ua"
let sourced = (abs(i(Vp1)) + i(Vp1) + abs(i(Vp1d)) + i(Vp1d) + abs(i(Vp2)) + i(Vp2) + abs(i(Vp2d)) + i(Vp2d)) / 2
meas tran clock avg sourced from=@AVERAGE_FROM@ to=@STOP@
let clock_na = 1e9 * clock
echo "clock_na = $&clock_na"
.endc
.end
