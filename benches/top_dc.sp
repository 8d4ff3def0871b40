* top_dc: whole modulator at a DC input of +0.25 of full scale

.include $ROOT/spice/sdm_top.spice
.include $ROOT/benches/supplies.spice

* input +0.225 V differential about VCM, 1 kohm a side
VINP vinp_board 0 1.0125
RINP vinp_board vinp 1k
VINN vinn_board 0 0.7875
RINN vinn_board vinn 1k

VCAL cal 0 0

X1 vdda vddd 0 clk vinp vinn vcm refp refn cal y sdm_top

* decimator input
CY y 0 10f

* integrators start empty
.ic v(x1.v1p)=0.9 v(x1.v1n)=0.9 v(x1.v2p)=0.9 v(x1.v2n)=0.9
+ v(x1.xi1.sump)=0.9 v(x1.xi1.sumn)=0.9 v(x1.xi2.sump)=0.9 v(x1.xi2.sumn)=0.9

* Gear integration at the sign-off reltol of 1e-4. At reltol=1e-3 the latched
* comparator flipped at a CLK edge in about one cycle in a few hundred, which
* the measurement then refuses.
.option method=gear

* 16 settling and 256 averaged cycles, after half a period in the integrating phase
.tran 10n {period/2 + 272*period} 0 10n
.save v(clk) v(y) v(x1.v1p) v(x1.v1n) i(VSUPA)

.control
set num_threads=1
run
let tstop = time[length(time)-1]
let cm = (v(x1.v1p) + v(x1.v1n))/2

* analog supply over the whole run
meas tran ivdda avg i(VSUPA) from=0 to=$&tstop
let ivdda_ua = -ivdda*1e6

* first op-amp's output common mode as the last integration ends
let at_end = tstop - 30e-9
meas tran cm1 find cm at=$&at_end
let cm1_error_mv = 1e3*abs(cm1 - 0.9)
echo "ivdda_ua = $&ivdda_ua"
echo "cm1_v = $&cm1"
echo "cm1_error_mv = $&cm1_error_mv"

set wr_singlescale
set wr_vecnames
wrdata top_dc.txt v(clk) v(y)
.endc

.end
