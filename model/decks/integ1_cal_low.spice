* Input and run of the first integrator's offset decks: CAL low and both pins
* at VCM, y alternating, so the DAC steps cancel over every pair of cycles.
* model/decks/integ1_offsets.sp reads it alone; integ1_offsets_cal.sp runs it
* again with CAL high and +FS at the pins, in the same ngspice start and with
* the same timing, so that the slow settling of the common-mode loops after
* switch-on is the same in both runs and drops out of their difference.
VINP vinp_board 0 0.9
RINP vinp_board vinp 1k
VINN vinn_board 0 0.9
RINN vinn_board vinn 1k
VCAL cal 0 0
VCHOP chop 0 0

.option klu
.tran 10n 26e-6 0 20n

.save v(v1p) v(v1n) v(p2e) v(vdda_board) v(xdut.sump) v(xdut.sumn) v(xload.sump) v(xload.sumn)
