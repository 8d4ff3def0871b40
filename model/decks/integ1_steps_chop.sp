* integ1_steps_chop: the first integrator's two full-scale steps from the zero start, with CHOP high

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* integ1_steps' input and reading, with CHOP high from the start
.include $ROOT/benches/integ1_steps.spice
VCHOP chop 0 0

* Gear's rule: with the trapezoidal rule the chop divider's latches rang at
* clock edges and the chop phase moved out of turn (doc/failures.rst)
.option klu method=gear
.tran 1n {12.5*period+200n} 0 10n
.save v(v1p) v(v1n) v(en1) v(p2e) v(vdda_board) v(chi)

.control
set num_threads=1
let supply = @vsupa[dc]
alter vchop dc=$&supply
run
.include $ROOT/benches/integ1_steps.ctl

* With CHOP high each integration adds OTA1's offset with the chop state's
* sign, a few millivolts, so each step is read against the integration two
* before it, in the same chop state, at the same y and with x = 0: their
* difference is the input's share, k times -0.225 V down and +0.225 V up,
* less the loss L times the difference of v1 where they start.
meas tran end9 when v(p2e)=$&half fall=1 from=31e-6
meas tran end10 when v(p2e)=$&half fall=1 from=35e-6
let at9 = end9 - 2e-9
let at10 = end10 - 2e-9
meas tran final9 find d at=$&at9
meas tran final10 find d at=$&at10
let idle10 = final10 - final9
let idle11 = start1 - final10
let down_start = -(start1 - final9)
let up_start = -(final1 - final10)
let pairs = -0.225*up_start - 0.225*down_start
let step_chopped = ((step1 - idle10)*up_start - (step2 - idle11)*down_start)/pairs
let chopped_leak = (-0.225*(step2 - idle11) - 0.225*(step1 - idle10))/pairs

* the chopper must be in another state for the second step
let mid1 = on1 + 1e-6
let mid2 = on2 + 1e-6
meas tran chi1 find v(chi) at=$&mid1
meas tran chi2 find v(chi) at=$&mid2
let chop_moved = abs((chi1 gt half) - (chi2 gt half))
let step_error_chop_pct = 100*(step_chopped - 1)/chop_moved

echo "step_error_chop_pct = $&step_error_chop_pct"
echo "chopped_leak = $&chopped_leak"
.endc

.end
