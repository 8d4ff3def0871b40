* mim_unit: one 11.03 um cap_mim_m3_1 unit at the corner, from its AC current

VAC top 0 dc 0 ac 1
XUNIT top 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
set num_threads=1
ac lin 1 1e6 1e6
let unit_ff = 1e15*mag(i(vac))/(2*pi*1e6)
echo "unit_ff = $&unit_ff"
.endc

.end
