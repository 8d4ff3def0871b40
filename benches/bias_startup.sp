bias start-up from fast, nominal and slow supply ramps

* Three copies side by side, each on a supply of its own that ramps in 1, 10
* or 100 us, with board decoupling and both op-amps as loads.
.param rfast = 1u
.param rmid = 10u
.param rslow = 100u

VSUPF supf 0 PWL(0 0 {rfast} {vdd})
RSUPF supf vddf 2
CDECF vddf 0 100n
XBIASF vddf 0 ibf ib2f bias
VSENSEF ibf d1f 0
VLCMF lcmf 0 PWL(0 0 {rfast} 0.9)
VONF onf 0 PWL(0 0 {rfast} {vdd})
XLOAD1F supf 0 lcmf lcmf o1pf o1nf o1pf o1nf lcmf d1f onf 0 0 onf onf 0 cm1f cm1f ota1
XLOAD2F supf 0 lcmf lcmf o2pf o2nf lcmf ib2f 0 onf onf 0 cm2f cm2f ota2

VSUPM supm 0 PWL(0 0 {rmid} {vdd})
RSUPM supm vddm 2
CDECM vddm 0 100n
XBIASM vddm 0 ibm ib2m bias
VSENSEM ibm d1m 0
VLCMM lcmm 0 PWL(0 0 {rmid} 0.9)
VONM onm 0 PWL(0 0 {rmid} {vdd})
XLOAD1M supm 0 lcmm lcmm o1pm o1nm o1pm o1nm lcmm d1m onm 0 0 onm onm 0 cm1m cm1m ota1
XLOAD2M supm 0 lcmm lcmm o2pm o2nm lcmm ib2m 0 onm onm 0 cm2m cm2m ota2

VSUPS sups 0 PWL(0 0 {rslow} {vdd})
RSUPS sups vdds 2
CDECS vdds 0 100n
XBIASS vdds 0 ibs ib2s bias
VSENSES ibs d1s 0
VLCMS lcms 0 PWL(0 0 {rslow} 0.9)
VONS ons 0 PWL(0 0 {rslow} {vdd})
XLOAD1S sups 0 lcms lcms o1ps o1ns o1ps o1ns lcms d1s ons 0 0 ons ons 0 cm1s cm1s ota1
XLOAD2S sups 0 lcms lcms o2ps o2ns lcms ib2s 0 ons ons 0 cm2s cm2s ota2

* Gear integration, because trapezoidal ringing on the sense current reached 5% at ss_cold
.options method=gear

.control
set num_threads=1
save i(vsensef) i(vsensem) i(vsenses) i(vsupm)
tran 10n 150u 0 20n uic

* Settling after each ramp: the last time the current is outside 5% of its
* final value. A current that never reaches 1 uA has not started, and reads as
* the whole time after the ramp.
let ramps = vector(3)
let ramps[0] = 1e-6
let ramps[1] = 10e-6
let ramps[2] = 100e-6
let starts = vector(3)
let finals = vector(3)
let k = 0
foreach copy f m s
  let ib = i(vsense$copy)
  let ib_final = ib[length(ib)-1]
  let outside = abs(ib - ib_final) gt 0.05*abs(ib_final)
  let settle = (vecmax(time*outside) - ramps[k])*1e6
  if abs(ib_final) lt 1e-6
    let settle = (time[length(time)-1] - ramps[k])*1e6
  end
  let starts[k] = (settle + abs(settle))/2
  let finals[k] = ib_final*1e6
  let k = k + 1
end
let start_fast_us = starts[0]
let start_mid_us = starts[1]
let start_slow_us = starts[2]
let start_us = vecmax(starts)
let ib1_ua = finals[1]
let ib1_fast_ua = finals[0]
let ib1_slow_ua = finals[2]
let isup = -i(vsupm)
let ivdda_ua = isup[length(isup)-1]*1e6

echo "start_us = $&start_us"
echo "start_fast_us = $&start_fast_us"
echo "start_mid_us = $&start_mid_us"
echo "start_slow_us = $&start_slow_us"
echo "ib1_ua = $&ib1_ua"
echo "ib1_fast_ua = $&ib1_fast_ua"
echo "ib1_slow_ua = $&ib1_slow_ua"
echo "ivdda_ua = $&ivdda_ua"
.endc

.end
