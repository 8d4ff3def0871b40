* Whole modulator on transistors for the model comparison, 16 + 64 cycles and
* two more, with the input at +0.4 FS. The deck that includes it sets CHOP
* (chop_level, 0 or {vdd}).
.include $ROOT/spice/sdm_top.spice
.include $ROOT/benches/supplies.spice

* input +0.4 FS, 0.36 V differential about VCM, 1 kohm a side
VINP vinp_board 0 1.08
RINP vinp_board vinp 1k
VINN vinn_board 0 0.72
RINN vinn_board vinn 1k

VCAL cal 0 0
VCHOP chop 0 {chop_level}

X1 vdda vddd 0 clk vinp vinn vcm refp refn cal chop y sdm_top
CY y 0 10f

.ic v(x1.v1p)=0.9 v(x1.v1n)=0.9 v(x1.v2p)=0.9 v(x1.v2n)=0.9
+ v(x1.xi1.sump)=0.9 v(x1.xi1.sumn)=0.9 v(x1.xi2.sump)=0.9 v(x1.xi2.sumn)=0.9

* The step cap keeps the Y latch from flipping inside a step, as in top_dc;
* reltol is tighter because V1 itself is compared here, to well under a millivolt.
.option reltol=1e-4 klu
.tran 10n {period/2 + 82*period} 0 20n
.save v(clk) v(y) v(x1.p2e) v(x1.v1p) v(x1.v1n) v(x1.chi)
