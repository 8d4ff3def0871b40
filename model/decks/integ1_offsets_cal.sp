* integ1_offsets_cal: integ1_offsets, then the input the first integrator sees with CAL high

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice
.include $ROOT/model/decks/integ1_cal_low.spice

* The CAL-low and CAL-high runs share their timing and one ngspice start, so
* their difference comes out within a microvolt of a run at reltol=1e-5 at
* tt; a second start for the CAL-high run moved it by up to 3 uV at ff_hot
* (doc/failures.rst).
.control
set num_threads=1
.include $ROOT/model/decks/integ1_start.ctl
.include $ROOT/model/decks/integ1_cal_low.ctl

* CAL high with +FS at the pins
let supply = v(vdda_board)[0]
alter vcal dc=$&supply
alter vinp dc=1.35
alter vinn dc=0.45
run
let d = v(v1p) - v(v1n)
meas tran c_a find d at=$at_a
meas tran c_c find d at=$at_c
let change_cal = c_c - c_a
let cal_input_mv = 1e3*(change_cal - $change_raw)/(4*0.25)
set cal_input_mv = "$&cal_input_mv"

echo "raw_offset_mv = $raw_offset_mv"
echo "dac_step_ratio = $dac_step_ratio"
echo "ota1_offset_mv = $ota1_offset_mv"
echo "ota2_offset_mv = $ota2_offset_mv"
echo "integ2_c_step = $integ2_c_step"
echo "integ2_b_step = $integ2_b_step"
echo "cal_input_mv = $cal_input_mv"
.endc

.end
