ota2 loaded AC bench, both phase configurations

.include $ROOT/benches/ota2_loaded.spice

.control
set num_threads=1
.include $ROOT/benches/ota2_loop.ctl

* common-mode loops, voltage then current injection at the CMFB breaks
* The sense networks have no DC path in an AC run, so the loop gain is quoted
* at its mid-band plateau and falls below about 100 Hz through R1cm and R2cm.
* ngspice does not expand a variable inside alter's @device[parameter], so
* every current injection is switched off by name.
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0
alter @vc1[acmag] = 1
alter @vc2[acmag] = 1
ac dec 20 1 1e9
let tv1 = -v(cm1s) / v(cm1g)
let tv2 = -v(cm2s) / v(cm2g)
set cm_voltage_plot = $curplot
alter @vc1[acmag] = 0
alter @vc2[acmag] = 0
alter @ic1[acmag] = 1
alter @ic2[acmag] = 1
ac dec 20 1 1e9
let is1 = i(vc1)
let is2 = i(vc2)
let ti1 = is1 / (1 - is1)
let ti2 = is2 / (1 - is2)
let t1 = ({$cm_voltage_plot}.tv1 * ti1 - 1) / ({$cm_voltage_plot}.tv1 + ti1 + 2)
let t2 = ({$cm_voltage_plot}.tv2 * ti2 - 1) / ({$cm_voltage_plot}.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180 / pi * cph(t1)
let t2ph = 180 / pi * cph(t2)
meas ac cm_ugf1 when t1db = 0 fall=last
meas ac cm_ugf2 when t2db = 0 fall=last
meas ac cm_ph1 find t1ph when t1db = 0 fall=last
meas ac cm_ph2 find t2ph when t2db = 0 fall=last
let cm_gain = vecmax(t1db)
if vecmax(t2db) < cm_gain
  let cm_gain = vecmax(t2db)
end
let cm_pm = 180 + cm_ph1
let cm_ugf = cm_ugf1
if 180 + cm_ph2 < cm_pm
  let cm_pm = 180 + cm_ph2
  let cm_ugf = cm_ugf2
end
let cm_ugf_mhz = cm_ugf / 1e6
set cm_gain_db = "$&cm_gain"
set cm_pm_deg = "$&cm_pm"
set cm_ugf_mhz = "$&cm_ugf_mhz"

.include $ROOT/benches/ota2_sweep.ctl

* supply current
tran 10n 2u
meas tran iavg avg i(vdda2) from=1u to=2u
let ivdda = -iavg * 1e6

echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "noise_1f_uv = $noise_1f_uv"
echo "noise_thermal_uv = $noise_thermal_uv"
echo "cm_gain_db = $cm_gain_db"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "ivdda_ua = $&ivdda"
.endc
.end
