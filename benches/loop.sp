* loop: phase margin of the op-amp's differential and common-mode loops in the stage's networks
* The op-amp sits in the stage's network with its clocks static. In p2 Cs
* joins each summing node, and in p1 Ci alone feeds back over the summing
* node's own capacitance while each output's refresh capacitor is joined to
* ctl inside the op-amp. The differential loop is broken at the op-amp's
* inputs and the common-mode loop at the gate of the CMFB's device, each by
* a series source, and each loop gain is -v(network side)/v(amplifier
* side). Inductors of 1 TH carry the servos that set the operating point and
* leave every loop open across the sweep.
.param vcmx = @VCMX@
.param phase = 2
.csparam vdd_v = {vdd}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ven en 0 {vdd}
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))
Vpreset preset 0 0
Vpresetb presetb 0 {vdd}

* CLOCKS
Vp1 p1 0 {phase == 1 ? vdd : 0}
Vp1b p1b 0 {phase == 1 ? 0 : vdd}
Vp2 p2 0 {phase == 2 ? vdd : 0}
Vp2b p2b 0 {phase == 2 ? 0 : vdd}

* NETWORK
* Ci of the p half runs from outp to sump, which feeds the op-amp's inn.
* Cs hangs from the summing node to vcm in p2 only.
Cip sump outp @CI@
Cin sumn outn @CI@
Cpp sump 0 {phase == 1 ? @CP_HOLD@ : @CP@}
Cpn sumn 0 {phase == 1 ? @CP_HOLD@ : @CP@}
Csp sump vcm {phase == 2 ? @CS@ : 1e-18}
Csn sumn vcm {phase == 2 ? @CS@ : 1e-18}
Cloadp outp 0 @LOAD@
Cloadn outn 0 @LOAD@

* COMMON-MODE RESTORE
* In the stage Cs returns from vcmx in every p2 and pulls the summing
* nodes' common mode back towards it, about @RESTORE_CYCLES@ periods a time constant.
* A common-mode conductance to vcmx stands for that here. Without it the
* path from the output common mode through Ci to the input pair's tail,
* which only that return closes in the stage, turns the common-mode loop
* over at low frequency. It carries no differential signal.
Brestorep sump 0 I = ((v(sump) + v(sumn)) / 2 - v(vcmx)) / @RESTORE@
Brestoren sumn 0 I = ((v(sump) + v(sumn)) / 2 - v(vcmx)) / @RESTORE@

* BREAKS
* The differential source drives inp up and inn down.
Vinjn inp sumn dc 0 ac 0
Vinjp sump inn dc 0 ac 0
Vinjc cmfb_gate ctl dc 0 ac 0

* SERVOS
* The summing nodes sit at vcmx in common mode and move apart until the
* differential output is zero; the output common mode is held at vcm
* through ctl, around nbias. ctl stays between the rails, because from the
* all-off operating point the servo would drive it volts under vss and
* through the refresh switches pull nbias down with it.
Bdrive drive 0 V = @SERVO@ * (v(outn) - v(outp))
Bservon servon 0 V = vcmx + v(drive) / 2
Bservop servop 0 V = vcmx - v(drive) / 2
Bservoc servoc 0 V = max(0, min(v(vdd), v(xdut.nbias) + @CM_SERVO@ * ((v(outp) + v(outn)) / 2 - v(vcm))))
Lservon servon sumn 1e12
Lservop servop sump 1e12
Lservoc servoc ctl 1e12

* The op-amp also has an operating point with every branch off (design
* review, case R3.1), so the solver starts from outputs at vcm.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

Xdut inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss ctl cmfb_gate opamp

.control
set noaskquit
let pi = 3.141592653589793
@RUNS@
.endc
.end
