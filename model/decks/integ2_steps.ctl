* The second integrator's steps against b, over the P2s of integrations 2 and
* 3 (y +1 and -1), and against c, over the P1s after integrations 2 and 4
* (which end with v1 near 0.225 V), read as integ2_settle reads them, from
* the run just made. Later cycles walk v2 out to where OTA2's gain falls, so
* the first ones are read. v1 is taken 2 ns before P2E falls, where the
* model's v1 is: it moves by about 1.3% as OTA1 turns off while Cs2 samples
* it, which integ2_settle, driving v1 from a source, does not see.
let d2 = v(v2p) - v(v2n)
let d1 = v(v1p) - v(v1n)
let vref = v(refp) - v(refn)
meas tran integ2_end1 when v(p2e)=$&half fall=1
meas tran integ2_end2 when v(p2e)=$&half fall=2
meas tran integ2_end3 when v(p2e)=$&half fall=3
meas tran integ2_end4 when v(p2e)=$&half fall=4
meas tran integ2_p1_1 when v(p1e)=$&half fall=1 from=$&integ2_end1
meas tran integ2_p1_2 when v(p1e)=$&half fall=1 from=$&integ2_end2
meas tran integ2_p1_4 when v(p1e)=$&half fall=1 from=$&integ2_end4
let integ2_at2 = integ2_end2 - 2e-9
let integ2_at3 = integ2_end3 - 2e-9
let integ2_at4 = integ2_end4 - 2e-9
let integ2_p1_at1 = integ2_p1_1 - 2e-9
let integ2_p1_at2 = integ2_p1_2 - 2e-9
let integ2_p1_at4 = integ2_p1_4 - 2e-9
meas tran v2_end2 find d2 at=$&integ2_at2
meas tran v2_end3 find d2 at=$&integ2_at3
meas tran v2_end4 find d2 at=$&integ2_at4
meas tran v2_p1_1 find d2 at=$&integ2_p1_at1
meas tran v2_p1_2 find d2 at=$&integ2_p1_at2
meas tran v2_p1_4 find d2 at=$&integ2_p1_at4
meas tran v1_sampled2 find d1 at=$&integ2_at2
meas tran v1_sampled4 find d1 at=$&integ2_at4

let integ2_mid2 = integ2_end2 - 1e-6
let integ2_mid3 = integ2_end3 - 1e-6
meas tran integ2_y2 find v(y) at=$&integ2_mid2
meas tran integ2_y3 find v(y) at=$&integ2_mid3
meas tran vref2 find vref at=$&integ2_mid2
meas tran vref3 find vref at=$&integ2_mid3
let select2 = 2*(integ2_y2 gt half) - 1
let select3 = 2*(integ2_y3 gt half) - 1
let b_step2 = -(v2_end2 - v2_p1_1)/(select2*vref2)
let b_step3 = -(v2_end3 - v2_p1_2)/(select3*vref3)
let c_step2 = (v2_p1_2 - v2_end2)/v1_sampled2
let c_step4 = (v2_p1_4 - v2_end4)/v1_sampled4
let integ2_b_step = (b_step2 + b_step3)/2
let integ2_c_step = (c_step2 + c_step4)/2
set integ2_b_step = "$&integ2_b_step"
set integ2_c_step = "$&integ2_c_step"
