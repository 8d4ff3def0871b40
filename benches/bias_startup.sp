bias start-up from a 10 us supply ramp

* supply with board decoupling
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vdda 2
CDEC vdda 0 100n

XBIAS vdda 0 ib1 ib2 bias

* the two op-amps as loads, enabled and integrating, on a supply of their own
* that ramps with the bias supply
VSENSE ib1 d1 0
VLOADSUP loadsup 0 PWL(0 0 10u {vdd})
VLOADCM loadcm 0 PWL(0 0 10u 0.9)
VON on 0 PWL(0 0 10u {vdd})
XLOAD1 loadsup 0 loadcm loadcm out1p out1n loadcm d1 on 0 0 on on 0 ota1
XLOAD2 loadsup 0 loadcm loadcm out2p out2n loadcm ib2 0 on on 0 ota2

* Gear integration, because trapezoidal ringing on the sense current reached 5% at ss_cold
.options method=gear

.control
set num_threads=1
save i(vsense) i(vsup)
tran 10n 60u 0 20n uic

* settling after the ramp
let ib = i(vsense)
let ib_final = ib[length(ib)-1]
let outside = abs(ib - ib_final) gt 0.05*abs(ib_final)
let settle = (vecmax(time*outside) - 10e-6)*1e6
let start_us = (settle + abs(settle))/2
let ib1_ua = ib_final*1e6
let isup = -i(vsup)
let ivdda_ua = isup[length(isup)-1]*1e6

echo "start_us = $&start_us"
echo "ib1_ua = $&ib1_ua"
echo "ivdda_ua = $&ivdda_ua"
.endc

.end
