* deadstart: branch currents of the op-amp after an all-zero start and after a supply ramp with en high
* The first run solves its operating point from the all-zero guess, with no
* nodeset, and then clocks the op-amp. The second starts every node at 0 V
* and ramps vdd with en tied to it. preset stays low in both runs, so only
* the bias and the CMFB's own refresh can bring the branches up. The op-amp
* sits in the stage's network at zero input, where ideal switches of the
* bench move Cs between vcmx and the summing node.
.param vcmx = @VCMX@
.param ramp = 0
.csparam vdd_v = {vdd}

* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 {vdd*(1-ramp)} @RAMP@ {vdd})
Vss vss 0 0
Ven en vdd 0
Bvcm vcm 0 V = v(vdd) / 2
Bvcmx vcmx 0 V = {vcmx/vdd} * v(vdd)
* The reference block feeds ibias from a PMOS mirror, which gives its
* current only with headroom, so the source gives none while vdd is low.
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))
Vpreset preset 0 0
Vpresetb presetb vdd 0

* CLOCKS
Vphase1 phase1 0 pulse(0 1 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2 phase2 0 pulse(0 1 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Bp1 p1 0 V = v(vdd) * v(phase1)
Bp1b p1b 0 V = v(vdd) * (1 - v(phase1))
Bp2 p2 0 V = v(vdd) * v(phase2)
Bp2b p2b 0 V = v(vdd) * (1 - v(phase2))

* STAGE NETWORK
* Ci of the p half runs from outp to sump, which feeds the op-amp's inn.
.model bench_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
Csp csp vcm @CS@
Csn csn vcm @CS@
S2p csp vcmx phase1 0 bench_switch
S2n csn vcmx phase1 0 bench_switch
S4p csp sump phase2 0 bench_switch
S4n csn sumn phase2 0 bench_switch
Cip sump outp @CI@
Cin sumn outn @CI@
Cpp sump 0 @CP@
Cpn sumn 0 @CP@
Cloadp outp 0 @LOAD@
Cloadn outn 0 @LOAD@
Xdut sumn sump outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss opamp

.control
set noaskquit

* ALL-ZERO GUESS
tran @STEP@ @STOP@ 0 @MAXSTEP@
@ZERO@

* SUPPLY RAMP
alterparam ramp = 1
reset
tran @STEP@ @RAMP_STOP@ 0 @MAXSTEP@ uic
@RAMPED@
.endc
.end
