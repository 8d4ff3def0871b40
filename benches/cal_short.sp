* cal_short: calibration short of the first integrator under a full-scale input

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* +FS at the pins with CAL high; a second run with CAL low and both pins at VCM
* is the reference zero. Cycles 5 and 6 (y = +1, then -1) are measured, so
* their DAC steps cancel.
VINP vinp_board 0 1.35
RINP vinp_board vinp 1k
VINN vinn_board 0 0.45
RINN vinn_board vinn 1k
VCAL cal 0 {vdd}
VCHOP chop 0 0

* The two runs differ by tens of microvolts, below what reltol=1e-4 resolves.
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 klu

.save v(v1p) v(v1n) v(p1) v(p2) v(p2e) v(vcm) v(xdut.botp) v(xdut.botn) v(vdda_board)

.control
set num_threads=1
tran 1n 26e-6 0 2n
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)
let ep = v(xdut.botp) - v(vcm)
let en = v(xdut.botn) - v(vcm)

* ends of sampling in cycles 5 and 6, start of the first integration, end of the second
meas tran end_p1a when v(p1)=$&half fall=5
meas tran end_p1b when v(p1)=$&half fall=6
meas tran start_p2 when v(p2)=$&half rise=1 from=$&end_p1a
meas tran end_p2 when v(p2e)=$&half fall=1 from=$&end_p1b

* bottom plates against VCM as sampling ends
let at1 = end_p1a - 2e-9
let at2 = end_p1b - 2e-9
meas tran ep1 find ep at=$&at1
meas tran en1 find en at=$&at1
meas tran ep2 find ep at=$&at2
meas tran en2 find en at=$&at2
let errors = vector(4)
let errors[0] = ep1
let errors[1] = en1
let errors[2] = ep2
let errors[3] = en2
let sample_error_mv = 1e3*vecmax(abs(errors))
echo "sample_error_mv = $&sample_error_mv"

* change of v1 over the two cycles, CAL high
let at3 = end_p2 - 2e-9
meas tran d0 find d at=$&start_p2
meas tran d2 find d at=$&at3
let change_cal = d2 - d0
set start_time = "$&start_p2"
set end_time = "$&at3"
set change_cal = "$&change_cal"

* reference: CAL low, pins at VCM
alter vcal dc=0
alter vinp dc=0.9
alter vinn dc=0.9
tran 1n 26e-6 0 2n
let d = v(v1p) - v(v1n)
meas tran r0 find d at=$start_time
meas tran r2 find d at=$end_time
let change_ref = r2 - r0

* input the first integrator sees with CAL high, from v1 moving by 2 a x
let input_mv = 1e3*abs($change_cal - change_ref)/0.5
echo "input_mv = $&input_mv"
.endc

.end
