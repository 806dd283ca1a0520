* ron: on-resistance of the bootstrapped switch at seven input levels
.param dv = 10m
.csparam dv_v = {dv}
.csparam vdd_v = {vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 2n 0 2.5n {vdd})
Vclk clk 0 pulse(0 {vdd} @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)

@INSTANCES@

.control
set noaskquit
tran 0.1n @STOP@ 0 0.2n

* RON AT EACH LEVEL
let window_from = @WINDOW_FROM@
let window_to = @WINDOW_TO@
@RON@

@RON_EXTREMES@
echo "max_ohm = $&ron_max"
echo "spread_pct = $&spread"

* BOOTSTRAPPED VGS
let gate_low = v(x0.gate) - v(vin0)
let gate_high = v(x@TOP@.gate) - v(vin@TOP@)
meas tran vgs_low avg gate_low from=@WINDOW_FROM@ to=@WINDOW_TO@
meas tran vgs_high avg gate_high from=@WINDOW_FROM@ to=@WINDOW_TO@
echo "vgs_low = $&vgs_low"
echo "vgs_high = $&vgs_high"

* CHARGE TIME CONSTANT
* Two crossings of the recharge tail on Cb give the time constant without
* depending on how much charge the on phase took away.
let cb_voltage = v(x0.boot_top) - v(x0.boot_bottom)
meas tran cb_final avg cb_voltage from=@OFF_TO_LESS@ to=@OFF_TO@
let level_far = cb_final - 8m
let level_near = cb_final - 2m
meas tran cross_far when cb_voltage=$&level_far rise=1 from=@OFF_FROM@
meas tran cross_near when cb_voltage=$&level_near rise=1 from=@OFF_FROM@
let charge_tau = 1e9 * (cross_near - cross_far) / ln(4)
echo "charge_tau_ns = $&charge_tau"

* CHARGE WELL FORWARD BIAS
* The source of charge is p+ at vdd in the n-well on boot_top, so the
* junction conducts whenever boot_top falls below vdd.
@FORWARD@
echo "well_forward_v = $&forward_v"

* CHARGE FROM THE INPUT ON THE TURN-OFF EDGE
* Both sources of the switch at vin = VDD are summed, so the current that dv
* drives through main cancels and what is left is drawn by the switch itself.
meas tran off_vin integ i(Vin@TOP@) from=@EDGE_FROM@ to=@EDGE_TO@
meas tran off_vout integ i(Vout@TOP@) from=@EDGE_FROM@ to=@EDGE_TO@
let off_charge = -1e12 * (off_vin + off_vout)
echo "off_charge_pc = $&off_charge"

* DEVICE STRESS
@STRESS@
let stress = stress_v / vdd_v
echo "stress = $&stress"
.endc
.end
