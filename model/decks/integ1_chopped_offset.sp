* integ1_chopped_offset: first integrator's offset, DAC step and loss with CHOP high, the op-amps' offsets and integ2's steps

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice
.include $ROOT/model/decks/integ1_cal_low.spice
* Gear's rule: with the trapezoidal rule the chop divider's latches rang at
* clock edges and the chop phase moved out of turn (doc/failures.rst)
.option method=gear

.control
set num_threads=1
.include $ROOT/model/decks/integ1_start.ctl
.include $ROOT/model/decks/integ1_chopped.ctl
.include $ROOT/model/decks/integ2_steps.ctl

echo "chopped_offset_mv = $chopped_offset_mv"
echo "dac_step_chopped = $dac_step_chopped"
echo "chopped_leak = $chopped_leak"
echo "ota1_offset_mv = $chopped_ota1_offset_mv"
echo "ota2_offset_mv = $chopped_ota2_offset_mv"
echo "integ2_c_step = $integ2_c_step"
echo "integ2_b_step = $integ2_b_step"
.endc

.end
