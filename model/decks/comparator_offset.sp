* comparator_offset: input offset of the comparator from a slow differential ramp

VVDDA vdda 0 {vdd}
VVCM vcm 0 0.9

* 10 MHz decisions while the input ramps from -50 mV to +50 mV over 200 of
* them, so that one decision step is 0.5 mV
VCLK clk 0 PULSE(0 {vdd} 100n 2n 2n 46n 100n)
RCLK clk clkc 50
VRAMPP srcp 0 PWL(0 0.875 20u 0.925)
VRAMPN srcn 0 PWL(0 0.925 20u 0.875)

* the second op-amp's output impedance, as in the comparator bench
RSP srcp inp 5k
CSP inp vcm 1p
RSN srcn inn 5k
CSN inn vcm 1p

XCOMP vdda 0 inp inn clkc y yb comparator
CLY y 0 10f
CLYB yb 0 10f

.options trtol=1
.tran 1n 20u 0 2n

.control
set num_threads=1
save v(y) v(clkc) v(inp) v(inn) v(vdda)
run
let half = v(vdda)[0]/2
let vid = v(inp) - v(inn)

* first evaluation that decides high after the start-up glitch of the latch,
* and the input half a step before it
meas tran t_high when v(y)=$&half rise=1 from=1u
meas tran vid_high find vid at=$&t_high
let offset_mv = -1e3*(vid_high - 0.25e-3)
echo "offset_mv = $&offset_mv"
.endc

.end
