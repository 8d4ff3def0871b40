* integ2_settle: second integrator's steps against c and b, and their settling

.include $ROOT/benches/supplies.spice

* drivers and load, schematic wherever the configuration does not list them
.include $ROOT/spice/bias.spice
.include $ROOT/spice/clockgen.spice
.include $ROOT/spice/daclogic.spice
.include $ROOT/spice/comparator.spice

XBIAS vdda 0 ib1 ib2 bias
XCLK vddd 0 clk chop p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b clkc chi chib cho chob clockgen
XDAC vddd 0 y yb p2 cal dp dpb dn dnb cali calib daclogic
VCAL cal 0 0
VCHOP chop 0 0

XDUT vdda 0 v1p v1n vcm refp refn v2p v2n ib2 dp dpb dn dnb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ2
XCMP vdda 0 v2p v2n clkc ycmp ycmpb comparator

* first integrator's output: 1 kohm and 1 pF stand for its closed-loop output
* and the wire; v1 moves 40 ns into P1, while Cs2's bottom plates sit on VCM.
* ten cycles at zero settle the CMFB, then +0.36 V and -0.36 V a side
VV1P v1p_source 0 PWL(0 0.9 {10.5*period+40n} 0.9 {10.5*period+42n} 1.08 {11.5*period+40n} 1.08 {11.5*period+42n} 0.72)
VV1N v1n_source 0 PWL(0 0.9 {10.5*period+40n} 0.9 {10.5*period+42n} 0.72 {11.5*period+40n} 0.72 {11.5*period+42n} 1.08)
RV1P v1p_source v1p 1k
RV1N v1n_source v1n 1k
CV1P v1p 0 1p
CV1N v1n 0 1p

* y alternates every cycle, moving 20 ns after CLK rises as the comparator's does
VY y_board 0 PULSE({vdd} 0 {1.5*period+20n} 2n 2n {period-2n} {2*period})
VYB yb_board 0 PULSE(0 {vdd} {1.5*period+20n} 2n 2n {period-2n} {2*period})
RY y_board y 50
RYB yb_board yb 50

.ic v(v2p)=0.9 v(v2n)=0.9 v(xdut.sump)=0.9 v(xdut.sumn)=0.9

.option klu
.tran 1n {13*period+200n} 0 10n
.save v(v1p) v(v1n) v(v2p) v(v2n) v(y) v(p1) v(p2) v(p1e) v(p2e) v(refp) v(refn)

.control
set num_threads=1
run
let half = v(y)[0]/2
let d = v(v2p) - v(v2n)
let d1 = v(v1p) - v(v1n)
let vref = v(refp) - v(refn)

* phases measured: P2 and P1 of cycles 11 and 12
* Cs3 takes -b y Vref in P2, Cs2 gives c v1 (sampled as P2E falls) in P1.
meas tran end0 when v(p1e)=$&half fall=1 from=40e-6
meas tran on1 when v(p2)=$&half rise=1 from=42e-6
meas tran end1 when v(p2e)=$&half fall=1 from=42e-6
meas tran on2 when v(p1)=$&half rise=1 from=44e-6
meas tran end2 when v(p1e)=$&half fall=1 from=44e-6
meas tran on3 when v(p2)=$&half rise=1 from=46e-6
meas tran end3 when v(p2e)=$&half fall=1 from=46e-6
meas tran on4 when v(p1)=$&half rise=1 from=47.5e-6
meas tran end4 when v(p1e)=$&half fall=1 from=47.5e-6

* settled values 2 ns before each phase's top plates open
let at0 = end0 - 2e-9
let at1 = end1 - 2e-9
let at2 = end2 - 2e-9
let at3 = end3 - 2e-9
let at4 = end4 - 2e-9
meas tran final0 find d at=$&at0
meas tran final1 find d at=$&at1
meas tran final2 find d at=$&at2
meas tran final3 find d at=$&at3
meas tran final4 find d at=$&at4
meas tran v1_sampled1 find d1 at=$&end1
meas tran v1_sampled3 find d1 at=$&end3
let mid1 = on1 + 1e-6
let mid3 = on3 + 1e-6
meas tran y1 find v(y) at=$&mid1
meas tran y3 find v(y) at=$&mid3
meas tran vref1 find vref at=$&mid1
meas tran vref3 find vref at=$&mid3

* steps against their ideal: -b y Vref in P2, c v1 in P1
let sign1 = -1
if y1 > half
  let sign1 = 1
end
let sign3 = -1
if y3 > half
  let sign3 = 1
end
let step1 = final1 - final0
let step2 = final2 - final1
let step3 = final3 - final2
let step4 = final4 - final3
let b_step1 = -step1/(sign1*vref1)
let b_step3 = -step3/(sign3*vref3)
let c_step2 = step2/v1_sampled1
let c_step4 = step4/v1_sampled3
let errors = vector(2)
let errors[0] = abs(b_step1/0.25 - 1)
let errors[1] = abs(b_step3/0.25 - 1)
let b_error_pct = 100*vecmax(errors)
let errors[0] = abs(c_step2/0.5 - 1)
let errors[1] = abs(c_step4/0.5 - 1)
let c_error_pct = 100*vecmax(errors)
let step_error_pct = c_error_pct
if b_error_pct > c_error_pct
  let step_error_pct = b_error_pct
end
let b_step = (b_step1 + b_step3)/2
let c_step = (c_step2 + c_step4)/2

* last exit from the 0.1% band of each step, from the phase's start
let err1 = abs(d - final1)/abs(step1)
let err2 = abs(d - final2)/abs(step2)
let err3 = abs(d - final3)/abs(step3)
let err4 = abs(d - final4)/abs(step4)
meas tran out1 when err1=0.001 fall=last from=$&on1 to=$&at1
meas tran out2 when err2=0.001 fall=last from=$&on2 to=$&at2
meas tran out3 when err3=0.001 fall=last from=$&on3 to=$&at3
meas tran out4 when err4=0.001 fall=last from=$&on4 to=$&at4
let times = vector(4)
let times[0] = out1 - on1
let times[1] = out2 - on2
let times[2] = out3 - on3
let times[3] = out4 - on4
let settle_us = vecmax(times)*1e6
let pair = vector(2)
let pair[0] = times[0]
let pair[1] = times[2]
let settle_b_us = vecmax(pair)*1e6
let pair[0] = times[1]
let pair[1] = times[3]
let settle_c_us = vecmax(pair)*1e6

echo "settle_us = $&settle_us"
echo "settle_b_us = $&settle_b_us"
echo "settle_c_us = $&settle_c_us"
echo "c_step = $&c_step"
echo "b_step = $&b_step"
echo "c_step_error_pct = $&c_error_pct"
echo "b_step_error_pct = $&b_error_pct"
echo "step_error_pct = $&step_error_pct"
.endc

.end
