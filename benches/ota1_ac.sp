ota1 loaded AC bench, integrating phase

* supplies and reference levels
Vdda vdda 0 {vdd}
Vvcm vcm 0 0.9
Vrefp refp 0 1.35
Vrefn refn 0 0.45
* bias block on a supply of its own, its second output into an op-amp input diode
Vddb vddb 0 {vdd}
XBIAS vddb 0 ib ib_spare bias
XSPARE ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating phase, OTA enabled
Ven en 0 {vdd}
Venb enb 0 0
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

xdut vdda 0 gp gn outp outn vcm ib en enb p1 p1b p2 p2b cms cmg ota1

* Cs1, bottom plates on the references
XCSP sp refn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCSN sn refp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4

* Ci1
XCIP sp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
XCIN sn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16

* Cs2 of the second integrator
XC2P outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XC2N outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2

* estimated wire load on the summing nodes
CWSP sp 0 20f
CWSN sn 0 20f

* loop break at the OTA inputs, with the DC sweep sources in series
* Loop gain comes from Middlebrook's double injection (voltage and current),
* which stays exact with the capacitive load on both sides of the break.
Vsweep sweep 0 0
Esp mp sp sweep 0 0.5
Esn mn sn sweep 0 -0.5
Vinjp gp mp dc 0 ac 1
Vinjn gn mn dc 0 ac 1 180
Iinjp 0 gp dc 0 ac 0
Iinjn 0 gn dc 0 ac 0

* common-mode loop break between the CMFB sense node and the sink gates
Vcinj cmg cms dc 0 ac 0
Icinj 0 cmg dc 0 ac 0

* DC paths: unity feedback for the differential point, and the CMFB gate at
* the level the switched-capacitor loop settles to (vref plus the output
* common-mode error). The noiseless 1 Gohm resistors are open above a few Hz,
* and gain and noise are taken at the OTA pins, so they do not enter either.
Rdcp outp sn 1e9 noisy=0
Rdcn outn sp 1e9 noisy=0
Bcm cmset 0 v = v(xdut.vref) + v(cmdc) - v(vcm)
Rcm cmset cmg 1e9 noisy=0

* The output common mode reaches Bcm only at DC, through a low-pass of about
* 1e-13 Hz, so that Bcm closes no second common-mode loop in the AC runs.
Ecmsense cmout 0 value = {0.5*(v(outp) + v(outn))}
Lcm cmout cmdc 1e12
Rcmdc cmdc 0 1 noisy=0

.control
set num_threads=1
* input-referred noise, 1/f band
noise v(outp,outn) vinjp dec 20 4 500
setplot noise2
let noise_1f = inoise_total * 1e6
set noise_1f_uv = "$&noise_1f"
* white density well above the 1/f corner
noise v(outp,outn) vinjp lin 1 1e6 1e6
setplot noise3
let white = inoise_spectrum
set white = "$&white"
save outp outn gp gn mp mn cms cmg i(vinjp) i(vinjn) i(vcinj) i(vdda)

* voltage injection
ac dec 20 1 1e9
let tv = -(v(mp) - v(mn)) / (v(gp) - v(gn))
let aol = (v(outp) - v(outn)) / (v(gp) - v(gn))
set voltage_plot = $curplot

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 20 1 1e9
let is = i(vinjp) - i(vinjn)
let ti = is / (2 - is)
let tloop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let adb = db({$voltage_plot}.aol)
meas ac ugf when tdb = 0
meas ac phu find tph when tdb = 0
meas ac gbw when adb = 0
let gain = adb[0]
let ugf_mhz = ugf / 1e6
let gbw_mhz = gbw / 1e6
let pm = 180 + phu
set gain_db = "$&gain"
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.txt tdb tph
set ugf_mhz = "$&ugf_mhz"
set gbw_mhz = "$&gbw_mhz"
set pm_deg = "$&pm"
* in-band thermal noise: white density over the closed-loop noise bandwidth
* (pi/2 times the loop unity frequency), folded by sampling at 256 kHz so
* that 1/OSR of it (OSR 256) lands in the 500 Hz band
let thermal = sqrt($white * $white * pi / 2 * ugf / 256) * 1e6
set noise_thermal_uv = "$&thermal"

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

* open-loop gain against output swing, from a unity-feedback DC sweep that
* measure.gain_curve reads; 25 mV steps, because every step of this sweep
* takes a gmin stepping under the simulator's HSPICE compatibility mode
dc vsweep -1.4 1.4 0.025
let vod = v(outp) - v(outn)
let vin = v(gp) - v(gn)
wrdata ota1_gain.txt vod vin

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
