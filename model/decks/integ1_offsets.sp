* integ1_offsets: first integrator's raw offset, its DAC step and the op-amps' offsets

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* CAL low and both pins at VCM. y alternates, so the DAC steps cancel over
* every pair of cycles. model/decks/integ1_cal_input.sp makes the same run
* with CAL high and +FS at the pins; the calibration input is the difference
* of the two, which model.blocks takes. Both runs keep this timing, so that
* the slow settling of the common-mode loops after switch-on is the same in
* both and drops out of their difference.
VINP vinp_board 0 0.9
RINP vinp_board vinp 1k
VINN vinn_board 0 0.9
RINN vinn_board vinn 1k
VCAL cal 0 0

* With the timing shared, the difference of the two runs comes out within a
* microvolt of runs at reltol=1e-5.
.option klu
.tran 10n 26e-6 0 20n

.save v(v1p) v(v1n) v(p2e) v(vdda_board) v(xdut.sump) v(xdut.sumn) v(xload.sump) v(xload.sumn)

.control
set num_threads=1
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
meas tran d_a find d at=$&at_a
meas tran d_b find d at=$&at_b
meas tran d_c find d at=$&at_c

* four integrations of a = 0.25, then one DAC step against a 0.9 V = 0.225 V
let change_raw = d_c - d_a
let raw_offset_mv = 1e3*change_raw/(4*0.25)
let dac_step_ratio = abs(d_b - d_a)/0.225

* op-amp inputs at the end of the last integration
meas tran s1 find sum1 at=$&at_c
meas tran s2 find sum2 at=$&at_c
let ota1_offset_mv = 1e3*s1
let ota2_offset_mv = 1e3*s2
echo "raw_offset_mv = $&raw_offset_mv"
echo "dac_step_ratio = $&dac_step_ratio"
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
.endc

.end
