* integ1_offset: input-referred offset of the first integrator, inputs at VCM

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* both pins at VCM through the board resistance; y alternates, so the DAC
* steps cancel over every pair of cycles and v1 moves by the offset alone
VINP vinp_board 0 0.9
RINP vinp_board vinp 1k
VINN vinn_board 0 0.9
RINN vinn_board vinn 1k
VCAL cal 0 0

.save v(v1p) v(v1n) v(p2e) v(vdda_board)

.control
set num_threads=1
tran 10n 52e-6 0 100n
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)
let cm = (v(v1p) + v(v1n))/2

* ends of integration 5 and 13, 2 ns before the top plates open
meas tran end_a when v(p2e)=$&half fall=5
meas tran end_b when v(p2e)=$&half fall=13
let at_a = end_a - 2e-9
let at_b = end_b - 2e-9
meas tran d_a find d at=$&at_a
meas tran d_b find d at=$&at_b
meas tran cm1_v find cm at=$&at_b

* eight cycles of a = 0.25 each
let offset_signed_mv = 1e3*(d_b - d_a)/(8*0.25)
let offset_mv = abs(offset_signed_mv)
let cm1_error_mv = 1e3*abs(cm1_v - 0.9)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "cm1_v = $&cm1_v"
echo "cm1_error_mv = $&cm1_error_mv"
.endc

.end
