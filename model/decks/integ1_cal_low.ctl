* The raw offset over integrations 3 to 7, the DAC step, the op-amps'
* offsets and the second integrator's steps, from a run of
* model/decks/integ1_cal_low.spice; the times and figures are also kept as
* variables for a second run.
run
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)
let sum1 = v(xdut.sump) - v(xdut.sumn)
let sum2 = v(xload.sump) - v(xload.sumn)

* ends of integration 3 and 7, 2 ns before the top plates open
meas tran end_a when v(p2e)=$&half fall=3
meas tran end_b when v(p2e)=$&half fall=4
meas tran end_c when v(p2e)=$&half fall=7
let at_a = end_a - 2e-9
let at_b = end_b - 2e-9
let at_c = end_c - 2e-9
set at_a = "$&at_a"
set at_c = "$&at_c"
meas tran d_a find d at=$&at_a
meas tran d_b find d at=$&at_b
meas tran d_c find d at=$&at_c

* four integrations of a = 0.25, then one DAC step against a 0.9 V = 0.225 V
let change_raw = d_c - d_a
set change_raw = "$&change_raw"
let raw_offset_mv = 1e3*change_raw/(4*0.25)
let dac_step_ratio = abs(d_b - d_a)/0.225

* op-amp inputs at the end of the last integration
meas tran s1 find sum1 at=$&at_c
meas tran s2 find sum2 at=$&at_c
let ota1_offset_mv = 1e3*s1
let ota2_offset_mv = 1e3*s2
set raw_offset_mv = "$&raw_offset_mv"
set dac_step_ratio = "$&dac_step_ratio"
set ota1_offset_mv = "$&ota1_offset_mv"
set ota2_offset_mv = "$&ota2_offset_mv"
.include $ROOT/model/decks/integ2_steps.ctl
