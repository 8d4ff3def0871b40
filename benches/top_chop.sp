* top_chop: whole modulator with CHOP high at a DC input of +0.25 of full scale, short run

.include $ROOT/spice/sdm_top.spice
.include $ROOT/benches/supplies.spice

* input +0.225 V differential about VCM, 1 kohm a side
VINP vinp_board 0 1.0125
RINP vinp_board vinp 1k
VINN vinn_board 0 0.7875
RINN vinn_board vinn 1k

VCAL cal 0 0
VCHOP chop_board 0 {vdd}
RCHOP chop_board chop 1k

X1 vdda vddd 0 clk vinp vinn vcm refp refn cal chop y sdm_top

* decimator input
CY y 0 10f

* integrators start empty
.ic v(x1.v1p)=0.9 v(x1.v1n)=0.9 v(x1.v2p)=0.9 v(x1.v2n)=0.9
+ v(x1.xi1.sump)=0.9 v(x1.xi1.sumn)=0.9 v(x1.xi2.sump)=0.9 v(x1.xi2.sumn)=0.9

* as top_dc, but with steps of 10 ns at most and Gear's rule: with the
* trapezoidal rule the chop divider's latches rang at clock edges and the chop
* phase moved 67 to 71 times in 64 cycles at tt (doc/failures.rst)
.option reltol=1e-3 klu method=gear

* 16 settling and 64 averaged cycles, after half a period in the integrating phase
.tran 10n {period/2 + 80*period} 0 10n
.save v(clk) v(y) v(x1.chi) v(vdda_board)

.control
set num_threads=1
run
let half = v(vdda_board)[0]/2
let tstop = time[length(time)-1]

* the chopper's input phase must move at every cycle of the averaged run
let chi_high = v(x1.chi) gt half
let points = length(time)
let counted = time[1,points-1] gt 16.5*3.90625e-6
let chi_moves = mean(counted * abs(chi_high[1,points-1] - chi_high[0,points-2])) * (points - 1)
echo "chi_moves = $&chi_moves"

set wr_singlescale
set wr_vecnames
wrdata top_chop.txt v(clk) v(y)
.endc

.end
