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
