* CHOP high with both pins at VCM and CAL low: the offset that chopping
* leaves over integrations 4 to 7, the first integrator's step, the share of
* v1 that it loses each cycle, and the op-amps' offsets.
* y runs in pairs (+1 +1 -1 -1), so that each chop state takes both DAC
* levels within the four integrations. With y alternating, y would follow the
* chop state and v1's level, and the loss would read as offset.
alter vcal dc=0
alter vinp dc=0.9
alter vinn dc=0.9
let supply = v(vdda_board)[0]
let y_delay = 1.5*3.90625e-6 + 20e-9
let y_width = 2*3.90625e-6 - 2e-9
let y_period = 4*3.90625e-6
alter vchop dc=$&supply
alter @vy[pulse] = [ $&supply 0 $&y_delay 2e-9 2e-9 $&y_width $&y_period ]
alter @vyb[pulse] = [ 0 $&supply $&y_delay 2e-9 2e-9 $&y_width $&y_period ]
run
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)
let sum1 = v(xdut.sump) - v(xdut.sumn)
let sum2 = v(xload.sump) - v(xload.sumn)

* ends of integrations 3 to 7
meas tran chopped_end3 when v(p2e)=$&half fall=3
meas tran chopped_end4 when v(p2e)=$&half fall=4
meas tran chopped_end5 when v(p2e)=$&half fall=5
meas tran chopped_end6 when v(p2e)=$&half fall=6
meas tran chopped_end7 when v(p2e)=$&half fall=7
let chopped_at3 = chopped_end3 - 2e-9
let chopped_at4 = chopped_end4 - 2e-9
let chopped_at5 = chopped_end5 - 2e-9
let chopped_at6 = chopped_end6 - 2e-9
let chopped_at7 = chopped_end7 - 2e-9
meas tran chopped_d3 find d at=$&chopped_at3
meas tran chopped_d4 find d at=$&chopped_at4
meas tran chopped_d5 find d at=$&chopped_at5
meas tran chopped_d6 find d at=$&chopped_at6
meas tran chopped_d7 find d at=$&chopped_at7

* y and the input chopper (CHI high: crossed) in the middle of each integration
let chopped_mid4 = chopped_end4 - 1e-6
let chopped_mid5 = chopped_end5 - 1e-6
let chopped_mid6 = chopped_end6 - 1e-6
let chopped_mid7 = chopped_end7 - 1e-6
meas tran chopped_y4 find v(y) at=$&chopped_mid4
meas tran chopped_y5 find v(y) at=$&chopped_mid5
meas tran chopped_y6 find v(y) at=$&chopped_mid6
meas tran chopped_y7 find v(y) at=$&chopped_mid7
meas tran chi4 find v(chi) at=$&chopped_mid4
meas tran chi5 find v(chi) at=$&chopped_mid5
meas tran chi6 find v(chi) at=$&chopped_mid6
meas tran chi7 find v(chi) at=$&chopped_mid7
let select4 = 2*(chopped_y4 gt half) - 1
let select5 = 2*(chopped_y5 gt half) - 1
let select6 = 2*(chopped_y6 gt half) - 1
let select7 = 2*(chopped_y7 gt half) - 1

* Integrations 4 and 6 share a chop state, as do 5 and 7, and each pair has
* opposite y, so a pair's steps differ by the DAC step, k 0.225 V times the
* change of y, less the loss L times the change of v1 where they start: the
* pair 4 and 6 starts near zero and the pair 5 and 7 at about +/-0.225 V.
* A difference between the chop states' steps would read as L; with y one
* cycle later the two pairs swap their starting levels, and at ff_hot the
* states' steps then agreed within 0.01% (doc/failures.rst).
let step4 = chopped_d4 - chopped_d3
let step5 = chopped_d5 - chopped_d4
let step6 = chopped_d6 - chopped_d5
let step7 = chopped_d7 - chopped_d6
let first_dac = -0.225*(select6 - select4)
let first_start = -(chopped_d5 - chopped_d3)
let second_dac = -0.225*(select7 - select5)
let second_start = -(chopped_d6 - chopped_d4)
let pairs = first_dac*second_start - second_dac*first_start
let dac_step_chopped = ((step6 - step4)*second_start - (step7 - step5)*first_start)/pairs
let chopped_leak = (first_dac*(step7 - step5) - second_dac*(step6 - step4))/pairs

* four integrations of a = 0.25, two in each chop state and two at each y,
* with the loss at each one's start put back; a chopper that did not move
* between each two of integrations 4 to 7 voids the run
let chop_moved = abs((chi4 gt half) - (chi5 gt half)) * abs((chi5 gt half) - (chi6 gt half))
let chop_moved = chop_moved * abs((chi6 gt half) - (chi7 gt half))
let lost = chopped_leak*(chopped_d3 + chopped_d4 + chopped_d5 + chopped_d6)
let chopped_offset_mv = 1e3*(chopped_d7 - chopped_d3 + lost)/(4*0.25)/chop_moved
let sign7 = 1
if chi5 > half
  let sign7 = -1
end

* op-amp inputs at the end of integration 7; OTA1's as it sees them itself,
* which is as the summing nodes see them when the chopper is straight
meas tran chopped_s1 find sum1 at=$&chopped_at7
meas tran chopped_s2 find sum2 at=$&chopped_at7
let chopped_ota1_offset_mv = 1e3*sign7*chopped_s1
let chopped_ota2_offset_mv = 1e3*chopped_s2
set chopped_offset_mv = "$&chopped_offset_mv"
set dac_step_chopped = "$&dac_step_chopped"
set chopped_leak = "$&chopped_leak"
set chopped_ota1_offset_mv = "$&chopped_ota1_offset_mv"
set chopped_ota2_offset_mv = "$&chopped_ota2_offset_mv"
