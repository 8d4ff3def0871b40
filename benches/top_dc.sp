* top_dc: whole modulator at a DC input of +0.25 of full scale

.include $ROOT/spice/sdm_top.spice
.include $ROOT/benches/supplies.spice

* input +0.225 V differential about VCM, 1 kohm a side
VINP vinp_board 0 1.0125
RINP vinp_board vinp 1k
VINN vinn_board 0 0.7875
RINN vinn_board vinn 1k

VCAL cal 0 0
VCHOP chop 0 0

X1 vdda vddd 0 clk vinp vinn vcm refp refn cal chop y sdm_top

* decimator input
CY y 0 10f

* integrators start empty
.ic v(x1.v1p)=0.9 v(x1.v1n)=0.9 v(x1.v2p)=0.9 v(x1.v2n)=0.9
+ v(x1.xi1.sump)=0.9 v(x1.xi1.sumn)=0.9 v(x1.xi2.sump)=0.9 v(x1.xi2.sumn)=0.9

* The step is capped at 20 ns. With longer steps a step could straddle the P2E
* edge, which the restore RC starts with no source breakpoint, and the NAND latch
* holding Y came out of it in its other state. reltol=1e-3 is enough with the cap.
* KLU takes a quarter off the run time of this circuit.
.option reltol=1e-3 klu

* 16 settling and 256 averaged cycles, after half a period in the integrating phase
.tran 10n {period/2 + 272*period} 0 20n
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
