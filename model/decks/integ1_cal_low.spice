* Input and run of the first integrator's offset decks: CAL low and both pins
* at VCM, y alternating, so the DAC steps cancel over every pair of cycles.
* The decks first run two cycles to find where the op-amps' CMFB gates sit
* (integ1_start.ctl), then start every run with the gates there; started
* from the operating point, the gates sit near 1 V, both op-amps pull their
* outputs to about 0.25 V, and Ci1 drags the summing nodes with them, whose
* common mode then takes some 25 cycles to come back (doc/failures.rst).
* integ1_offsets_cal.sp runs the deck again with CAL high and +FS at the pins,
* in the same ngspice start and with the same timing.
VINP vinp_board 0 0.9
RINP vinp_board vinp 1k
VINN vinn_board 0 0.9
RINN vinn_board vinn 1k
VCAL cal 0 0
VCHOP chop 0 0

.param ota1_cmfb_start = 0.9
.param ota2_cmfb_start = 0.9
.ic v(xdut.cmfb)={ota1_cmfb_start} v(xload.cmfb)={ota2_cmfb_start}

.option klu
.tran 10n 26e-6 0 20n

.save v(v1p) v(v1n) v(v2p) v(v2n) v(p1e) v(p2e) v(y) v(chi) v(refp) v(refn) v(vdda_board)
+ v(xdut.sump) v(xdut.sumn) v(xload.sump) v(xload.sumn) v(xdut.cmfb) v(xload.cmfb)
