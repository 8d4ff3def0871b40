clockgen: phase timing and edges at 256 kHz

.param tclk = {1/256k}

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vddd 0.5
Cvdd vddd 0 100n

* half-supply reference for the thresholds
Vhalf half 0 {vdd/2}

* CLK through 50 ohm, 2 ns edges
* CHOP high from the start, low after the third P1
Vchop chop 0 PWL(0 {vdd} 9.5u {vdd} 9.502u 0)
Vclk clk_source 0 PULSE(0 {vdd} 1u 2n 2n {tclk/2-2n} {tclk})
Rclk clk_source clk 50

Xdut vddd 0 clk chop p1 p1b p1e p1eb p2 p2b p2e p2eb en1 en1b clkc chi chib cho chob clockgen

* Loads: the gates that each line drives in sdm_top, counted from the block
* schematics (integ1, integ2, the op-amps' CMFB switches, daclogic and the
* comparator), as transistors of the same type and total width and length
* with their channels at mid-rail, and 20 fF of estimated wire a line
Vmid mid 0 0.9
XLP1NL mid p1 mid 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1N mid p1 mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP1 p1 0 20f
XLP1BPL mid p1b mid vddd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1BP mid p1b mid vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP1B p1b 0 20f
XLP1ENL mid p1e mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP1E p1e 0 20f
XLP1EBPL mid p1eb mid vddd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP1EB p1eb 0 20f
XLP2NL mid p2 mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2N mid p2 mid 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2P mid p2 mid vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP2 p2 0 20f
XLP2BPL mid p2b mid vddd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2BP mid p2b mid vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP2B p2b 0 20f
XLP2ENL mid p2e mid 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP2E p2e 0 20f
XLP2EBPL mid p2eb mid vddd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWP2EB p2eb 0 20f
XLEN1N mid en1 mid 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLEN1P mid en1 mid vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWEN1 en1 0 20f
XLEN1BN mid en1b mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLEN1BP mid en1b mid vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWEN1B en1b 0 20f
XLCLKCN mid clkc mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCLKCP mid clkc mid vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCLKC clkc 0 20f
XLCHIN mid chi mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCHIP mid chi mid vddd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCHI chi 0 20f
XLCHIBN mid chib mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCHIBP mid chib mid vddd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCHIB chib 0 20f
XLCHON mid cho mid 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCHOP mid cho mid vddd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCHO cho 0 20f
XLCHOBN mid chob mid 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCHOBP mid chob mid vddd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCHOB chob 0 20f

* The divider's latches start at mid-rail, an operating point that
* ngspice can leave them in, to show that the chop phases still toggle from
* the first P1.
.ic v(xdut.master)={vdd/2} v(xdut.master_b)={vdd/2} v(xdut.slave)={vdd/2} v(xdut.chop_state)={vdd/2}

.tran 0.1n 15u 0 0.5n

.control
set num_threads=1
save v(chi) v(chib) v(cho) v(chob) v(en1) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(clkc) v(half) i(vvdd)
run

let half_level = v(half)[0]
let low_level = 0.2 * half_level
let high_level = 1.8 * half_level

* gaps and leads in the third period (CLK rises at 8.8 us and falls at 10.8 us)
meas tran restore_gap trig v(p1) val=$&half_level fall=3 targ v(p2e) val=$&half_level rise=3
meas tran p2_gap trig v(p2) val=$&half_level fall=3 targ v(p1e) val=$&half_level rise=3
meas tran p1_lead trig v(p1e) val=$&half_level fall=3 targ v(p1) val=$&half_level fall=3
meas tran p2_lead trig v(p2e) val=$&half_level fall=3 targ v(p2) val=$&half_level fall=3
meas tran clkc_delay trig v(p2) val=$&half_level fall=3 targ v(clkc) val=$&half_level rise=3
meas tran clkc_lead trig v(clkc) val=$&half_level fall=3 targ v(p2e) val=$&half_level rise=3
meas tran clkc_window trig v(clkc) val=$&half_level rise=3 targ v(clkc) val=$&half_level fall=3
meas tran idd avg i(vvdd) from=8.8125u to=12.71875u

* 10-90% edges
meas tran rise_p1 trig v(p1) val=$&low_level rise=3 targ v(p1) val=$&high_level rise=3
meas tran fall_p1 trig v(p1) val=$&high_level fall=3 targ v(p1) val=$&low_level fall=3
meas tran rise_p1b trig v(p1b) val=$&low_level rise=3 targ v(p1b) val=$&high_level rise=3
meas tran fall_p1b trig v(p1b) val=$&high_level fall=3 targ v(p1b) val=$&low_level fall=3
meas tran rise_p1e trig v(p1e) val=$&low_level rise=3 targ v(p1e) val=$&high_level rise=3
meas tran fall_p1e trig v(p1e) val=$&high_level fall=3 targ v(p1e) val=$&low_level fall=3
meas tran rise_p1eb trig v(p1eb) val=$&low_level rise=3 targ v(p1eb) val=$&high_level rise=3
meas tran fall_p1eb trig v(p1eb) val=$&high_level fall=3 targ v(p1eb) val=$&low_level fall=3
meas tran rise_p2 trig v(p2) val=$&low_level rise=3 targ v(p2) val=$&high_level rise=3
meas tran fall_p2 trig v(p2) val=$&high_level fall=3 targ v(p2) val=$&low_level fall=3
meas tran rise_p2b trig v(p2b) val=$&low_level rise=3 targ v(p2b) val=$&high_level rise=3
meas tran fall_p2b trig v(p2b) val=$&high_level fall=3 targ v(p2b) val=$&low_level fall=3
meas tran rise_p2e trig v(p2e) val=$&low_level rise=3 targ v(p2e) val=$&high_level rise=3
meas tran fall_p2e trig v(p2e) val=$&high_level fall=3 targ v(p2e) val=$&low_level fall=3
meas tran rise_p2eb trig v(p2eb) val=$&low_level rise=3 targ v(p2eb) val=$&high_level rise=3
meas tran fall_p2eb trig v(p2eb) val=$&high_level fall=3 targ v(p2eb) val=$&low_level fall=3

* overlap
* Both flags are integrated over a half period around each CLK edge, and the largest is kept.
* A single overlap per edge is assumed, which holds for this generator.
let p1_high = (v(p1) gt v(half)) or (v(p1e) gt v(half))
let p2_high = (v(p2) gt v(half)) or (v(p2e) gt v(half))
let both = p1_high and p2_high
let overlap = 0
foreach window 0 1 2 3 4 5 6
  let window_start = 1e-6 + ($window - 0.5) * 1.953125e-6
  let window_stop = window_start + 1.953125e-6
  meas tran overlap_$window integ both from=$&window_start to=$&window_stop
  if overlap_$window > overlap
    let overlap = overlap_$window
  end
end

* slowest phase edge
let edge = 0
foreach name rise_p1 fall_p1 rise_p1b fall_p1b rise_p1e fall_p1e rise_p1eb fall_p1eb rise_p2 fall_p2 rise_p2b fall_p2b rise_p2e fall_p2e rise_p2eb fall_p2eb
  if $name > edge
    let edge = $name
  end
end

* chop phases: with CHOP high both choppers move together in the restore gap,
* after EN1 rises and before P2E does, at every P1 from the first; with CHOP
* low both are straight after the next P1. The divider may leave the
* operating point undecided and settle to either state in the first 0.5 us.
meas tran en1_rise when v(en1)=$&half_level rise=2
meas tran chi_move when v(chi)=$&half_level cross=2 from=0.5u
meas tran chib_move when v(chib)=$&half_level cross=2 from=0.5u
meas tran cho_move when v(cho)=$&half_level cross=2 from=0.5u
meas tran chob_move when v(chob)=$&half_level cross=2 from=0.5u
meas tran p2e_rise when v(p2e)=$&half_level rise=1 from=$&en1_rise
let first_move = chi_move
let last_move = chi_move
foreach name chib_move cho_move chob_move
  if $name < first_move
    let first_move = $name
  end
  if $name > last_move
    let last_move = $name
  end
end
let chop_after_on_ns = (first_move - en1_rise) * 1e9
let chop_before_p2e_ns = (p2e_rise - last_move) * 1e9
let in_done = chi_move
if chib_move > in_done
  let in_done = chib_move
end
let out_start = cho_move
if chob_move < out_start
  let out_start = chob_move
end
let chop_order_ns = (out_start - in_done) * 1e9
let chop_skew_ns = (last_move - first_move) * 1e9
let en1_high = v(en1) gt v(half)
let chi_high = v(chi) gt v(half)
let cho_high = v(cho) gt v(half)
let points = length(time)
let counted = (time[1,points-1] gt 0.5e-6) and (time[1,points-1] lt 9.5e-6)
let en1_steps = en1_high[1,points-1] - en1_high[0,points-2]
let chi_steps = chi_high[1,points-1] - chi_high[0,points-2]
let cho_steps = cho_high[1,points-1] - cho_high[0,points-2]
let en1_rises = mean(counted * (en1_steps gt 0.5)) * (points - 1)
let chi_moves = mean(counted * abs(chi_steps)) * (points - 1)
let cho_moves = mean(counted * abs(cho_steps)) * (points - 1)
let chop_missed = abs(en1_rises - chi_moves) + abs(en1_rises - cho_moves)
let chop_low_swapped = chi_high[points-1] + cho_high[points-1]

let restore_gap_ns = restore_gap * 1e9
let p2_gap_ns = p2_gap * 1e9
let p1_lead_ns = p1_lead * 1e9
let p2_lead_ns = p2_lead * 1e9
let clkc_delay_ns = clkc_delay * 1e9
let clkc_lead_ns = clkc_lead * 1e9
let clkc_window_ns = clkc_window * 1e9
let overlap_ns = overlap * 1e9
let edge_ns = edge * 1e9
let idd_ua = -idd * 1e6
echo "restore_gap_ns = $&restore_gap_ns"
echo "p2_gap_ns = $&p2_gap_ns"
echo "p1_lead_ns = $&p1_lead_ns"
echo "p2_lead_ns = $&p2_lead_ns"
echo "clkc_delay_ns = $&clkc_delay_ns"
echo "clkc_lead_ns = $&clkc_lead_ns"
echo "clkc_window_ns = $&clkc_window_ns"
echo "overlap_ns = $&overlap_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "chop_after_on_ns = $&chop_after_on_ns"
echo "chop_before_p2e_ns = $&chop_before_p2e_ns"
echo "chop_skew_ns = $&chop_skew_ns"
echo "chop_order_ns = $&chop_order_ns"
echo "en1_rises = $&en1_rises"
echo "chop_missed = $&chop_missed"
echo "chop_low_swapped = $&chop_low_swapped"
.endc

.end
