ota1 loaded AC bench, integrating phase

.include $ROOT/benches/ota1_loaded.spice

.control
set num_threads=1
.include $ROOT/benches/ota1_loop.ctl

* common-mode loop, voltage then current injection at the CMFB break
* The sense network has no DC path in an AC run, so the loop gain is quoted at
* its mid-band plateau and falls below about 100 Hz through Rcm.
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcinj[acmag] = 1
ac dec 20 1 1e9
let tv = -v(cms) / v(cmg)
set cm_voltage_plot = $curplot
alter @vcinj[acmag] = 0
alter @icinj[acmag] = 1
ac dec 20 1 1e9
let is = i(vcinj)
let ti = is / (1 - is)
let tcm = ({$cm_voltage_plot}.tv * ti - 1) / ({$cm_voltage_plot}.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac cm_ugf when tcmdb = 0 fall=last
meas ac cm_phu find tcmph when tcmdb = 0 fall=last
let cm_pm = 180 + cm_phu
let cm_ugf_mhz = cm_ugf / 1e6
let cm_gain = vecmax(tcmdb)
set cm_gain_db = "$&cm_gain"
set cm_pm_deg = "$&cm_pm"
set cm_ugf_mhz = "$&cm_ugf_mhz"

.include $ROOT/benches/ota1_sweep.ctl

* supply current with the OTA on
tran 10n 2u
meas tran iavg avg i(vdda) from=1u to=2u
let ivdda = -iavg * 1e6

echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "gbw_mhz = $gbw_mhz"
echo "noise_1f_uv = $noise_1f_uv"
echo "noise_thermal_uv = $noise_thermal_uv"
echo "cm_gain_db = $cm_gain_db"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "ivdda_ua = $&ivdda"
.endc
.end
