comparator decision time, errors and supply current at +/-1 mV

VVDDA vdda 0 {vdd}
VVCM vcm 0 0.9

* clock, evaluate while high
VCLK clk 0 PULSE(0 {vdd} 1u 2n 2n 2u 3.90625u)
RCLK clk clkc 50

* differential input, one value a cycle, stepped in the reset phase
* cycles 0 to 11: -0.8, +1m, -1m, +0.8, -1m, +1m, -0.8, +1m, -1m, +1m, -1m, -0.8 V
* Every 1 mV cycle flips Y, and the last cycle has the sign of the one before it. A wrong
* decision then shows as a decide time of microseconds rather than a failed measure.
VSRCP srcp 0 PWL(
+ 0.0000u 0.5000 3.9000u 0.5000 3.9010u 0.9005 7.8063u 0.9005
+ 7.8073u 0.8995 11.7125u 0.8995 11.7135u 1.3000 15.6188u 1.3000
+ 15.6197u 0.8995 19.5250u 0.8995 19.5260u 0.9005 23.4312u 0.9005
+ 23.4322u 0.5000 27.3375u 0.5000 27.3385u 0.9005 31.2437u 0.9005
+ 31.2447u 0.8995 35.1500u 0.8995 35.1510u 0.9005 39.0562u 0.9005
+ 39.0572u 0.8995 42.9625u 0.8995 42.9635u 0.5000)
VSRCN srcn 0 PWL(
+ 0.0000u 1.3000 3.9000u 1.3000 3.9010u 0.8995 7.8063u 0.8995
+ 7.8073u 0.9005 11.7125u 0.9005 11.7135u 0.5000 15.6188u 0.5000
+ 15.6197u 0.9005 19.5250u 0.9005 19.5260u 0.8995 23.4312u 0.8995
+ 23.4322u 1.3000 27.3375u 1.3000 27.3385u 0.8995 31.2437u 0.8995
+ 31.2447u 0.9005 35.1500u 0.9005 35.1510u 0.8995 39.0562u 0.8995
+ 39.0572u 0.9005 42.9625u 0.9005 42.9635u 1.3000)

* stand-in for the second op-amp's output impedance
RSP srcp inp 5k
CSP inp vcm 1p
RSN srcn inn 5k
CSN inn vcm 1p

XCOMP vdda 0 inp inn clkc y yb comparator

* logic gate loads
CLY y 0 10f
CLYB yb 0 10f

* hold check: a second comparator decides on -1 mV, then +1 mV, and each time
* the input swings 0.4 V the other way in mid-evaluate and stays through reset
VHOLDP holdsrcp 0 PWL(0 0.8995 2u 0.8995 2.001u 1.3 4.5u 1.3 4.501u 0.9005 6u 0.9005 6.001u 0.5)
VHOLDN holdsrcn 0 PWL(0 0.9005 2u 0.9005 2.001u 0.5 4.5u 0.5 4.501u 0.8995 6u 0.8995 6.001u 1.3)
RHP holdsrcp holdp 5k
CHP holdp vcm 1p
RHN holdsrcn holdn 5k
CHN holdn vcm 1p
VHOLDSUP holdsup 0 {vdd}
XHOLD holdsup 0 holdp holdn clkc yhold yholdb comparator
CLYH yhold 0 10f
CLYHB yholdb 0 10f

* Tighter truncation error control. With the default trtol and 1 ns steps, a 1 mV decision
* after a large input came out wrong at tt and ff_hot, and 0.05 ns steps gave the right one.
.options trtol=1

.control
set num_threads=1
save v(clkc) v(y) v(inp) v(vdda) i(vvdda) v(yhold)
tran 0.1n 48u 0 1n

meas tran vsupply find v(vdda) at=1u
let half = vsupply/2

* decision time of each 1 mV cycle, from CLKC at half supply to Y at half supply
meas tran decide1 trig v(clkc) val=$&half td=4.8u rise=1 targ v(y) val=$&half td=4.8u cross=1
meas tran decide2 trig v(clkc) val=$&half td=8.7u rise=1 targ v(y) val=$&half td=8.7u cross=1
meas tran decide4 trig v(clkc) val=$&half td=16.5u rise=1 targ v(y) val=$&half td=16.5u cross=1
meas tran decide5 trig v(clkc) val=$&half td=20.4u rise=1 targ v(y) val=$&half td=20.4u cross=1
meas tran decide7 trig v(clkc) val=$&half td=28.2u rise=1 targ v(y) val=$&half td=28.2u cross=1
meas tran decide8 trig v(clkc) val=$&half td=32.1u rise=1 targ v(y) val=$&half td=32.1u cross=1
meas tran decide9 trig v(clkc) val=$&half td=36.0u rise=1 targ v(y) val=$&half td=36.0u cross=1
meas tran decide10 trig v(clkc) val=$&half td=39.9u rise=1 targ v(y) val=$&half td=39.9u cross=1

* Y near the end of each evaluate phase
meas tran y0 find v(y) at=2.9u
meas tran y1 find v(y) at=6.80625u
meas tran y2 find v(y) at=10.7125u
meas tran y3 find v(y) at=14.61875u
meas tran y4 find v(y) at=18.525u
meas tran y5 find v(y) at=22.43125u
meas tran y6 find v(y) at=26.3375u
meas tran y7 find v(y) at=30.24375u
meas tran y8 find v(y) at=34.15u
meas tran y9 find v(y) at=38.05625u
meas tran y10 find v(y) at=41.9625u
meas tran y11 find v(y) at=45.86875u

* the held decisions at the end of each reset phase
meas tran yhold1 find v(yhold) at=4.8u
meas tran yhold2 find v(yhold) at=8.7u

* supply current over twelve whole cycles, and kickback on INP in a 1 mV cycle
meas tran iavg avg i(vvdda) from=1u to=47.875u
meas tran kick pp v(inp) from=4.8u to=8.7u

* worst decision time
let decisions = vector(8)
let decisions[0] = decide1
let decisions[1] = decide2
let decisions[2] = decide4
let decisions[3] = decide5
let decisions[4] = decide7
let decisions[5] = decide8
let decisions[6] = decide9
let decisions[7] = decide10
let decide_ns = vecmax(decisions)*1e9

* wrong decisions against the input signs
let errors = (y0 gt half) + (y1 lt half) + (y2 gt half) + (y3 lt half)
let errors = errors + (y4 gt half) + (y5 lt half) + (y6 gt half) + (y7 lt half)
let errors = errors + (y8 gt half) + (y9 lt half) + (y10 gt half) + (y11 gt half)

let hold_errors = (yhold1 gt half) + (yhold2 lt half)

let ivdda_ua = -iavg*1e6
let kick_mv = kick*1e3

echo "decide_ns = $&decide_ns"
echo "errors = $&errors"
echo "hold_errors = $&hold_errors"
echo "ivdda_ua = $&ivdda_ua"
echo "kick_mv = $&kick_mv"
.endc

.end
