* integ1_settled_offset: first integrator's raw offset once the common-mode loops have settled,
* and OTA1's share of it

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* CAL low and both pins at VCM, y alternating. After switch-on the offset
* falls for some tens of cycles (0.64 mV in cycles 5 to 7 to 0.27 mV from
* cycle 25 on at ff_hot, nominal), so it is read over integrations 21 to 29.
VINP vinp_board 0 0.9
RINP vinp_board vinp 1k
VINN vinn_board 0 0.9
RINN vinn_board vinn 1k
VCAL cal 0 0
VCHOP chop 0 0

.option klu
.tran 10n 114e-6 0 20n

.save v(v1p) v(v1n) v(p2e) v(vdda_board) v(xdut.sump) v(xdut.sumn)

.control
set num_threads=1
run
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)
let sum1 = v(xdut.sump) - v(xdut.sumn)

* eight integrations of a = 0.25
meas tran end_a when v(p2e)=$&half fall=21
meas tran end_b when v(p2e)=$&half fall=29
let at_a = end_a - 2e-9
let at_b = end_b - 2e-9
meas tran d_a find d at=$&at_a
meas tran d_b find d at=$&at_b
let settled_offset_mv = 1e3*(d_b - d_a)/(8*0.25)

* OTA1's input at the end of the last of them
meas tran s1 find sum1 at=$&at_b
let ota1_offset_mv = 1e3*s1
echo "settled_offset_mv = $&settled_offset_mv"
echo "ota1_offset_mv = $&ota1_offset_mv"
.endc

.end
