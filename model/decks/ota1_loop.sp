* ota1_loop: first op-amp's gain, gain against swing, noise and input capacitance, for the model

* ota1_ac's circuit and its differential loop, noise and DC sweep; the
* common-mode loop and the supply current, which the model does not take, are
* left to ota1_ac.
.include $ROOT/benches/ota1_loaded.spice

.control
set num_threads=1
.include $ROOT/benches/ota1_loop.ctl
.include $ROOT/benches/ota1_sweep.ctl

* input capacitance of one side, from the gate current of the voltage
* injection at 100 kHz, with the op-amp at its integrating-phase bias
setplot $voltage_plot
let input_c = imag(-i(vinjp)/v(gp))/(2*pi*frequency)
meas ac input_c_at find input_c at=100e3
let input_ff = 1e15*input_c_at

echo "gain_db = $gain_db"
echo "ugf_mhz = $ugf_mhz"
echo "noise_1f_uv = $noise_1f_uv"
echo "noise_thermal_uv = $noise_thermal_uv"
echo "input_ff = $&input_ff"
.endc
.end
