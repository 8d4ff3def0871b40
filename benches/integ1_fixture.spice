* first integrator with its real drivers and load: bias, clock generator,
* DAC logic (Y from the bench) and the second integrator's sampling

* The drivers and the load are schematic wherever the configuration does not
* list them as cells of its own.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/clockgen.spice
.include $ROOT/spice/daclogic.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/ota2.spice

XBIAS vdda 0 ib1 ib2 bias
XCLK vddd 0 clk chop p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b clkc chi chib cho chob clockgen
XDAC vddd 0 y yb p2 cal dp dpb dn dnb cali calib daclogic

XDUT vdda 0 vinp vinn vcm refp refn v1p v1n ib1 cali calib dp dpb dn dnb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b chi chib cho chob integ1
XLOAD vdda 0 v1p v1n vcm refp refn v2p v2n ib2 dp dpb dn dnb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ2

* comparator input and the latch output's wiring
CV2P v2p 0 10f
CV2N v2n 0 10f

* y = +1 in odd cycles and -1 in even ones, moving 20 ns after CLK rises as the
* comparator's output does
VY y_board 0 PULSE({vdd} 0 {1.5*period+20n} 2n 2n {period-2n} {2*period})
VYB yb_board 0 PULSE(0 {vdd} {1.5*period+20n} 2n 2n {period-2n} {2*period})
RY y_board y 50
RYB yb_board yb 50

.ic v(v1p)=0.9 v(v1n)=0.9 v(v2p)=0.9 v(v2n)=0.9
+ v(xdut.sump)=0.9 v(xdut.sumn)=0.9 v(xload.sump)=0.9 v(xload.sumn)=0.9
