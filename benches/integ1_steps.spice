* Input of the first integrator's step benches: ten cycles at x = 0 settle the
* CMFB; then cycle 11 steps down with x = -FS, y = +1, and cycle 12 back up
* with x = +FS, y = -1 (0.45 V differential each). Cycles 13 to 18 walk v1 up
* with x = +FS/2 and y alternating, to 0.34 V a side, where v1 stands at the
* SNDR peak; cycles 19 and 20 repeat the two steps from there, and cycles 21
* to 24 twice more for a bench that chops from cycle 21 on. A bench that stops
* after cycle 12 (the model's) sees the first two steps alone. The includer
* sets CHOP.
* The input moves 40 ns after CLK rises, as sampling starts, so that its
* coupling into the summing nodes never lands inside a measured integration.
VINP vinp_board 0 PWL(0 0.9 {10.5*period+40n} 0.9 {10.5*period+42n} 0.45 {11.5*period+40n} 0.45
+ {11.5*period+42n} 1.35 {12.5*period+40n} 1.35 {12.5*period+42n} 1.125 {18.5*period+40n} 1.125
+ {18.5*period+42n} 0.45 {19.5*period+40n} 0.45 {19.5*period+42n} 1.35 {20.5*period+40n} 1.35
+ {20.5*period+42n} 0.45 {21.5*period+40n} 0.45 {21.5*period+42n} 1.35 {22.5*period+40n} 1.35
+ {22.5*period+42n} 0.45 {23.5*period+40n} 0.45 {23.5*period+42n} 1.35)
RINP vinp_board vinp 1k
VINN vinn_board 0 PWL(0 0.9 {10.5*period+40n} 0.9 {10.5*period+42n} 1.35 {11.5*period+40n} 1.35
+ {11.5*period+42n} 0.45 {12.5*period+40n} 0.45 {12.5*period+42n} 0.675 {18.5*period+40n} 0.675
+ {18.5*period+42n} 1.35 {19.5*period+40n} 1.35 {19.5*period+42n} 0.45 {20.5*period+40n} 0.45
+ {20.5*period+42n} 1.35 {21.5*period+40n} 1.35 {21.5*period+42n} 0.45 {22.5*period+40n} 0.45
+ {22.5*period+42n} 1.35 {23.5*period+40n} 1.35 {23.5*period+42n} 0.45)
RINN vinn_board vinn 1k
VCAL cal 0 0
