ota2 loaded AC bench, both phase configurations

* supplies and reference levels
Vdda1 vdda1 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vddc vddc 0 {vdd}
Vvcm vcm 0 0.9
Vrefp refp 0 1.35
Vrefn refn 0 0.45
* bias block on a supply of its own, one output for each configuration
Vddb vddb 0 {vdd}
XBIAS vddb 0 ib1 ib2 bias
Vhi hi 0 {vdd}
Vclkc clkc 0 0

* configuration 1 (P1): Cs2 dumps into the summing node, Cs3 off it
x1 vdda1 0 g1p g1n o1p o1n vcm ib1 hi 0 0 hi cm1s cm1g ota2
XCS21P s1p vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XCS21N s1n vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XCI1P s1p o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCI1N s1n o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
CW1P s1p 0 20f
CW1N s1n 0 20f
xc1 vddc 0 o1p o1n clkc y1 y1b comparator

* configuration 2 (P2): Cs3 on the summing node, bottom plates on the references
x2 vdda2 0 g2p g2n o2p o2n vcm ib2 0 hi hi 0 cm2s cm2g ota2
XCS32P s2p refn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS32N s2n refp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2P s2p o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCI2N s2n o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
CW2P s2p 0 20f
CW2N s2n 0 20f
xc2 vddc 0 o2p o2n clkc y2 y2b comparator

* loop breaks at the OTA inputs, with the DC sweep sources in series
* Loop gain comes from Middlebrook's double injection (voltage and current),
* which stays exact with the capacitive load on both sides of the break.
Vsweep sweep 0 0
E1p m1p s1p sweep 0 0.5
E1n m1n s1n sweep 0 -0.5
Vi1p g1p m1p dc 0 ac 1
Vi1n g1n m1n dc 0 ac 1 180
Ii1p 0 g1p dc 0 ac 0
Ii1n 0 g1n dc 0 ac 0
E2p m2p s2p sweep 0 0.5
E2n m2n s2n sweep 0 -0.5
Vi2p g2p m2p dc 0 ac 1
Vi2n g2n m2n dc 0 ac 1 180
Ii2p 0 g2p dc 0 ac 0
Ii2n 0 g2n dc 0 ac 0

* common-mode loop breaks between the CMFB sense nodes and the sink gates
Vc1 cm1g cm1s dc 0 ac 0
Ic1 0 cm1g dc 0 ac 0
Vc2 cm2g cm2s dc 0 ac 0
Ic2 0 cm2g dc 0 ac 0

* DC paths: unity feedback for the differential point, and the CMFB gate at
* the level the switched-capacitor loop settles to (vref plus the output
* common-mode error). The noiseless 1 Gohm resistors are open above a few Hz,
* and the gain is taken at the OTA pins, so they do not enter it.
Rd1p o1p s1n 1e9 noisy=0
Rd1n o1n s1p 1e9 noisy=0
B1cm cm1 0 v = v(x1.vref) + v(cm1dc) - v(vcm)
R1cm cm1 cm1g 1e9 noisy=0
Rd2p o2p s2n 1e9 noisy=0
Rd2n o2n s2p 1e9 noisy=0
B2cm cm2 0 v = v(x2.vref) + v(cm2dc) - v(vcm)
R2cm cm2 cm2g 1e9 noisy=0

* The output common mode reaches B1cm and B2cm only at DC, through low-passes
* of about 1e-13 Hz, so that they close no second common-mode loop in AC runs.
E1sense cm1out 0 value = {0.5*(v(o1p) + v(o1n))}
L1cm cm1out cm1dc 1e12
R1cmdc cm1dc 0 1 noisy=0
E2sense cm2out 0 value = {0.5*(v(o2p) + v(o2n))}
L2cm cm2out cm2dc 1e12
R2cmdc cm2dc 0 1 noisy=0

.control
set num_threads=1
* input-referred noise of the P1 configuration, 1/f band, then the white
* density well above the 1/f corner
noise v(o1p,o1n) vi1p dec 20 4 500
setplot noise2
let noise_1f = inoise_total * 1e6
set noise_1f_uv = "$&noise_1f"
noise v(o1p,o1n) vi1p lin 1 1e6 1e6
setplot noise3
let white = inoise_spectrum
set white = "$&white"
save o1p o1n g1p g1n m1p m1n o2p o2n g2p g2n m2p m2n cm1s cm1g cm2s cm2g
+ i(vi1p) i(vi1n) i(vi2p) i(vi2n) i(vc1) i(vc2) i(vdda2)

* voltage injection
ac dec 20 1 1e9
let tv1 = -(v(m1p) - v(m1n)) / (v(g1p) - v(g1n))
let tv2 = -(v(m2p) - v(m2n)) / (v(g2p) - v(g2n))
let a1 = db((v(o1p) - v(o1n)) / (v(g1p) - v(g1n)))
let a2 = db((v(o2p) - v(o2n)) / (v(g2p) - v(g2n)))
set voltage_plot = $curplot

* current injection
alter @vi1p[acmag] = 0
alter @vi1n[acmag] = 0
alter @vi2p[acmag] = 0
alter @vi2n[acmag] = 0
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
alter @ii1n[acphase] = 180
alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
alter @ii2n[acphase] = 180
ac dec 20 1 1e9
let is1 = i(vi1p) - i(vi1n)
let is2 = i(vi2p) - i(vi2n)
let ti1 = is1 / (2 - is1)
let ti2 = is2 / (2 - is2)
let t1 = ({$voltage_plot}.tv1 * ti1 - 1) / ({$voltage_plot}.tv1 + ti1 + 2)
let t2 = ({$voltage_plot}.tv2 * ti2 - 1) / ({$voltage_plot}.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180 / pi * cph(t1)
let t2ph = 180 / pi * cph(t2)
meas ac ugf1 when t1db = 0
meas ac ugf2 when t2db = 0
meas ac ph1 find t1ph when t1db = 0
meas ac ph2 find t2ph when t2db = 0
let gain = {$voltage_plot}.a1[0]
let gain2 = {$voltage_plot}.a2[0]
if gain2 < gain
  let gain = gain2
end
let pm = 180 + ph1
let ugf = ugf1
if 180 + ph2 < pm
  let pm = 180 + ph2
  let ugf = ugf2
end
let ugf_mhz = ugf / 1e6
set gain_db = "$&gain"
set pm_deg = "$&pm"
set ugf_mhz = "$&ugf_mhz"
* in-band thermal noise: white density over the closed-loop noise bandwidth
* of the P1 configuration, folded by sampling so that 1/OSR of it lands in band
let thermal = sqrt($white * $white * pi / 2 * ugf1 / 256) * 1e6
set noise_thermal_uv = "$&thermal"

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

* open-loop gain against output swing in both configurations, from a
* unity-feedback DC sweep that measure.gain_curve reads; 50 mV steps, because
* every step of this sweep takes a gmin stepping under the simulator's HSPICE
* compatibility mode
dc vsweep -1.4 1.4 0.05
let vod1 = v(o1p) - v(o1n)
let vin1 = v(g1p) - v(g1n)
let vod2 = v(o2p) - v(o2n)
let vin2 = v(g2p) - v(g2n)
set wr_singlescale
set wr_vecnames
wrdata ota2_gain.txt vod1 vin1 vod2 vin2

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
