* integ1_settle: first integrator settling from bias switch-on, full-scale steps

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

.include $ROOT/benches/integ1_steps.spice

* CHOP is taken as EN1 falls: high for cycles 21 and 22 (swapped, then
* straight), low for 23 (straight), high again for 24 (swapped), so that each
* of the two steps from the walked state is made in both chop states
VCHOP chop 0 PWL(0 0 {20.25*period} 0 {20.25*period+2n} {vdd} {22.25*period} {vdd}
+ {22.25*period+2n} 0 {23.25*period} 0 {23.25*period+2n} {vdd})

.option klu
.tran 1n {24.5*period+200n} 0 10n
.save v(v1p) v(v1n) v(en1) v(p2e) v(vdda_board) v(chi) v(cho)

.control
set num_threads=1
run
.include $ROOT/benches/integ1_steps.ctl
let cm = (v(v1p) + v(v1n))/2

* the same two steps from the walked start
meas tran end3 when v(p2e)=$&half fall=1 from=71e-6
meas tran on4 when v(en1)=$&half rise=1 from=73.5e-6
meas tran end4 when v(p2e)=$&half fall=1 from=75e-6
meas tran on5 when v(en1)=$&half rise=1 from=77.5e-6
meas tran end5 when v(p2e)=$&half fall=1 from=79e-6

* read as the first two are
let at3 = end3 - 2e-9
let at4 = end4 - 2e-9
let at5 = end5 - 2e-9
meas tran start4 find d at=$&at3
meas tran final4 find d at=$&at4
meas tran final5 find d at=$&at5
let start5 = final4
meas tran cm_end find cm at=$&at2

* the same two steps chopped: down swapped (21), up straight (22), down
* straight (23), up swapped (24)
meas tran on6 when v(en1)=$&half rise=1 from=81.5e-6
meas tran end6 when v(p2e)=$&half fall=1 from=83e-6
meas tran on7 when v(en1)=$&half rise=1 from=85.5e-6
meas tran end7 when v(p2e)=$&half fall=1 from=87e-6
meas tran on8 when v(en1)=$&half rise=1 from=89.4e-6
meas tran end8 when v(p2e)=$&half fall=1 from=91e-6
meas tran on9 when v(en1)=$&half rise=1 from=93.3e-6
meas tran end9 when v(p2e)=$&half fall=1 from=94.9e-6
let at6 = end6 - 2e-9
let at7 = end7 - 2e-9
let at8 = end8 - 2e-9
let at9 = end9 - 2e-9
meas tran final6 find d at=$&at6
meas tran final7 find d at=$&at7
meas tran final8 find d at=$&at8
meas tran final9 find d at=$&at9
meas tran chi6 find v(chi) at=$&at6
meas tran chi7 find v(chi) at=$&at7
meas tran chi8 find v(chi) at=$&at8
meas tran chi9 find v(chi) at=$&at9
meas tran cho6 find v(cho) at=$&at6
meas tran cho9 find v(cho) at=$&at9
let step6 = final6 - final5
let step7 = final7 - final6
let step8 = final8 - final7
let step9 = final9 - final8
let chop_pattern_errors = (chi6 lt $&half) + (chi7 gt $&half) + (chi8 gt $&half) + (chi9 lt $&half)
let chop_pattern_errors = chop_pattern_errors + (cho6 lt $&half) + (cho9 lt $&half)

* outputs as the bias comes back, after floating through P1
meas tran on1p find v(v1p) at=$&on1
meas tran on1n find v(v1n) at=$&on1
meas tran on2p find v(v1p) at=$&on2
meas tran on2n find v(v1n) at=$&on2
meas tran on4p find v(v1p) at=$&on4
meas tran on4n find v(v1n) at=$&on4
meas tran on5p find v(v1p) at=$&on5
meas tran on5n find v(v1n) at=$&on5
let outputs_on = vector(4)
let outputs_on[0] = on1p
let outputs_on[1] = on1n
let outputs_on[2] = on2p
let outputs_on[3] = on2n
let out_on_max_zero_v = vecmax(outputs_on)
let outputs_on[0] = on4p
let outputs_on[1] = on4n
let outputs_on[2] = on5p
let outputs_on[3] = on5n
let out_on_max_walked_v = vecmax(outputs_on)
let out_on_max_v = out_on_max_zero_v
if out_on_max_walked_v > out_on_max_v
  let out_on_max_v = out_on_max_walked_v
end
let cm_on1 = (on1p + on1n)/2
let cm_on2 = (on2p + on2n)/2
let cm_on_v = cm_on1
if abs(cm_on2 - 0.9) > abs(cm_on1 - 0.9)
  let cm_on_v = cm_on2
end

* last exit from the 0.1% band of each step
let step4 = final4 - start4
let step5 = final5 - start5
let err1 = abs(d - final1)/abs(step1)
let err2 = abs(d - final2)/abs(step2)
let err4 = abs(d - final4)/abs(step4)
let err5 = abs(d - final5)/abs(step5)
let err6 = abs(d - final6)/abs(step6)
let err7 = abs(d - final7)/abs(step7)
let err8 = abs(d - final8)/abs(step8)
let err9 = abs(d - final9)/abs(step9)
meas tran out1 when err1=0.001 fall=last from=$&on1 to=$&at1
meas tran out2 when err2=0.001 fall=last from=$&on2 to=$&at2
meas tran out4 when err4=0.001 fall=last from=$&on4 to=$&at4
meas tran out5 when err5=0.001 fall=last from=$&on5 to=$&at5
meas tran out6 when err6=0.001 fall=last from=$&on6 to=$&at6
meas tran out7 when err7=0.001 fall=last from=$&on7 to=$&at7
meas tran out8 when err8=0.001 fall=last from=$&on8 to=$&at8
meas tran out9 when err9=0.001 fall=last from=$&on9 to=$&at9
let settle_down_us = (out1 - on1)*1e6
let settle_up_us = (out2 - on2)*1e6
let settle_walked_down_us = (out4 - on4)*1e6
let settle_walked_up_us = (out5 - on5)*1e6
let chop_times = vector(4)
let chop_times[0] = (out6 - on6)*1e6
let chop_times[1] = (out7 - on7)*1e6
let chop_times[2] = (out8 - on8)*1e6
let chop_times[3] = (out9 - on9)*1e6
let settle_chopped_us = vecmax(chop_times)
let times = vector(5)
let times[0] = settle_down_us
let times[1] = settle_up_us
let times[2] = settle_walked_down_us
let times[3] = settle_walked_up_us
let times[4] = settle_chopped_us
let settle_us = vecmax(times)

* steps against a (x - y) 0.9 V = 0.45 V
let step_walked_down_error_pct = 100*(-step4 - 0.45)/0.45
let step_walked_up_error_pct = 100*(step5 - 0.45)/0.45
let chop_down_swapped_error_pct = 100*(-step6 - 0.45)/0.45
let chop_up_straight_error_pct = 100*(step7 - 0.45)/0.45
let chop_down_straight_error_pct = 100*(-step8 - 0.45)/0.45
let chop_up_swapped_error_pct = 100*(step9 - 0.45)/0.45
let chop_errors = vector(4)
let chop_errors[0] = abs(chop_down_swapped_error_pct)
let chop_errors[1] = abs(chop_up_straight_error_pct)
let chop_errors[2] = abs(chop_down_straight_error_pct)
let chop_errors[3] = abs(chop_up_swapped_error_pct)
let step_chopped_error_pct = vecmax(chop_errors)
let errors = vector(4)
let errors[0] = abs(step_up_error_pct)
let errors[1] = abs(step_down_error_pct)
let errors[2] = abs(step_walked_down_error_pct)
let errors[3] = abs(step_walked_up_error_pct)
let step_error_pct = vecmax(errors)
let v1_walked_v = start4/2
* waveform for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata integ1_settle.txt d v(en1) v(p2e)

echo "settle_us = $&settle_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "settle_walked_up_us = $&settle_walked_up_us"
echo "settle_walked_down_us = $&settle_walked_down_us"
echo "step_up_error_pct = $&step_up_error_pct"
echo "step_down_error_pct = $&step_down_error_pct"
echo "step_walked_up_error_pct = $&step_walked_up_error_pct"
echo "step_walked_down_error_pct = $&step_walked_down_error_pct"
echo "step_error_pct = $&step_error_pct"
echo "settle_chopped_us = $&settle_chopped_us"
echo "step_chopped_error_pct = $&step_chopped_error_pct"
echo "chop_down_swapped_error_pct = $&chop_down_swapped_error_pct"
echo "chop_up_straight_error_pct = $&chop_up_straight_error_pct"
echo "chop_down_straight_error_pct = $&chop_down_straight_error_pct"
echo "chop_up_swapped_error_pct = $&chop_up_swapped_error_pct"
echo "chop_pattern_errors = $&chop_pattern_errors"
echo "v1_walked_v = $&v1_walked_v"
echo "cm1_v = $&cm_end"
echo "cm_on_v = $&cm_on_v"
echo "out_on_max_v = $&out_on_max_v"
echo "out_on_max_zero_v = $&out_on_max_zero_v"
echo "out_on_max_walked_v = $&out_on_max_walked_v"
.endc

.end
