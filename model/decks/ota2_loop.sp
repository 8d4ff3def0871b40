* ota2_loop: second op-amp's gain, gain against swing, noise and input capacitance, for the model

* ota2_ac's circuit and its differential loops, noise and DC sweep; the
* common-mode loops and the supply current, which the model does not take, are
* left to ota2_ac.
.include $ROOT/benches/ota2_loaded.spice

.control
set num_threads=1
.include $ROOT/benches/ota2_loop.ctl
.include $ROOT/benches/ota2_sweep.ctl

* input capacitance of one side in the P1 configuration, from the gate
* current of the voltage injection at 100 kHz
setplot $voltage_plot
let input_c = imag(-i(vi1p)/v(g1p))/(2*pi*frequency)
meas ac input_c_at find input_c at=100e3
let input_ff = 1e15*input_c_at

echo "gain_db = $gain_db"
echo "ugf_mhz = $ugf_mhz"
echo "noise_1f_uv = $noise_1f_uv"
echo "noise_thermal_uv = $noise_thermal_uv"
echo "input_ff = $&input_ff"
.endc
.end
