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
