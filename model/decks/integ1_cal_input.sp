* integ1_cal_input: the first integrator's input with CAL high and +FS at the pins

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* The run of integ1_offsets (same fixture, timing and reading) with CAL high
* and full scale at the pins. model.blocks takes the calibration input as the
* difference of the two, so that the common-mode loops' settling after
* switch-on drops out. Only a bench that calibrates runs it.
VINP vinp_board 0 1.35
RINP vinp_board vinp 1k
VINN vinn_board 0 0.45
RINN vinn_board vinn 1k
VCAL cal 0 {vdd}

.option klu
.tran 10n 26e-6 0 20n

.save v(v1p) v(v1n) v(p2e) v(vdda_board)

.control
set num_threads=1
run
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)

* four integrations of a = 0.25, from the end of integration 3 to that of 7,
* each read 2 ns before the top plates open
meas tran end_a when v(p2e)=$&half fall=3
meas tran end_c when v(p2e)=$&half fall=7
let at_a = end_a - 2e-9
let at_c = end_c - 2e-9
meas tran c_a find d at=$&at_a
meas tran c_c find d at=$&at_c

* the input seen with CAL high, the integrator's raw offset included
let cal_offset_mv = 1e3*(c_c - c_a)/(4*0.25)
echo "cal_offset_mv = $&cal_offset_mv"
.endc

.end
