* integ1_offsets: first integrator's raw offset, its DAC step, the op-amps' offsets and integ2's steps

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice
.include $ROOT/model/decks/integ1_cal_low.spice

.control
set num_threads=1
.include $ROOT/model/decks/integ1_start.ctl
.include $ROOT/model/decks/integ1_cal_low.ctl

echo "raw_offset_mv = $raw_offset_mv"
echo "dac_step_ratio = $dac_step_ratio"
echo "ota1_offset_mv = $ota1_offset_mv"
echo "ota2_offset_mv = $ota2_offset_mv"
echo "integ2_c_step = $integ2_c_step"
echo "integ2_b_step = $integ2_b_step"
.endc

.end
