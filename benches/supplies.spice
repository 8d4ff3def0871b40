* board supplies, references and clock for the modulator benches

.param period = 3.90625u

* supplies: 0.5 ohm of wiring, 100 nF on the board
VSUPA vdda_board 0 {vdd}
RSUPA vdda_board vdda 0.5
CSUPA vdda 0 100n
VSUPD vddd_board 0 {vdd}
RSUPD vddd_board vddd 0.5
CSUPD vddd 0 100n

* references: 10 ohm of wiring, 100 nF on the board
VREFCM vcm_board 0 0.9
RREFCM vcm_board vcm 10
CREFCM vcm 0 100n
VREFP refp_board 0 1.35
RREFP refp_board refp 10
CREFP refp 0 100n
VREFN refn_board 0 0.45
RREFN refn_board refn 10
CREFN refn 0 100n

* 256 kHz clock, 50 ohm, 2 ns edges, low for the first half period
VCLK clk_board 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
RCLK clk_board clk 50
