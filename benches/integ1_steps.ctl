* The two full-scale steps from the zero start (cycles 11 and 12), read after
* a transient of benches/integ1_steps.spice.
let half = v(vdda_board)[0]/2
let d = v(v1p) - v(v1n)

* EN1 rises as P1 falls; the integration ends as P2E opens the top plates
meas tran end0 when v(p2e)=$&half fall=1 from=39e-6
meas tran on1 when v(en1)=$&half rise=1 from=42e-6
meas tran end1 when v(p2e)=$&half fall=1 from=43e-6
meas tran on2 when v(en1)=$&half rise=1 from=46e-6
meas tran end2 when v(p2e)=$&half fall=1 from=47e-6

* settled value 2 ns before P2E falls; each step starts where the previous
* integration ended, because the outputs float and drift while OTA1 is off
let at0 = end0 - 2e-9
let at1 = end1 - 2e-9
let at2 = end2 - 2e-9
meas tran start1 find d at=$&at0
meas tran final1 find d at=$&at1
meas tran final2 find d at=$&at2
let start2 = final1
let step1 = final1 - start1
let step2 = final2 - start2

* steps against a (x - y) 0.9 V = 0.45 V
let step_down_error_pct = 100*(-step1 - 0.45)/0.45
let step_up_error_pct = 100*(step2 - 0.45)/0.45
