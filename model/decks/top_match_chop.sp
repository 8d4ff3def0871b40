* top_match_chop: whole modulator on transistors for the model comparison, CHOP high

.param chop_level = {vdd}
.include $ROOT/model/decks/top_match.spice
* Gear's rule: with the trapezoidal rule the chop divider's latches rang at
* clock edges and the chop phase moved out of turn (doc/failures.rst)
.option method=gear

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata top_match_chop.txt v(clk) v(y) v(x1.p2e) v(x1.v1p) v(x1.v1n) v(x1.chi)
let match_samples = length(time)
echo "match_samples = $&match_samples"
.endc

.end
