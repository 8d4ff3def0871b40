* ota2_loop: second op-amp's gain, gain against swing and noise, for the model

* ota2_ac's circuit and its differential loops, noise and DC sweep; the
* common-mode loops and the supply current, which the model does not take, are
* left to ota2_ac.
.include $ROOT/benches/ota2_loaded.spice

.control
set num_threads=1
.include $ROOT/benches/ota2_loop.ctl
.include $ROOT/benches/ota2_sweep.ctl

echo "gain_db = $gain_db"
echo "ugf_mhz = $ugf_mhz"
echo "noise_1f_uv = $noise_1f_uv"
echo "noise_thermal_uv = $noise_thermal_uv"
.endc
.end
