* integ1_steps: the first integrator's two full-scale steps from the zero start, for the model

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/integ1_fixture.spice

* integ1_settle's input, its steps read as there; the run ends with cycle 12,
* before the walk to the peak swing, which the model does not read
.include $ROOT/benches/integ1_steps.spice
VCHOP chop 0 0

.option klu
.tran 1n {12.5*period+200n} 0 10n
.save v(v1p) v(v1n) v(en1) v(p2e) v(vdda_board)

.control
set num_threads=1
run
.include $ROOT/benches/integ1_steps.ctl
echo "step_up_error_pct = $&step_up_error_pct"
echo "step_down_error_pct = $&step_down_error_pct"
.endc

.end
