* open-loop gain against output swing in both configurations, from a
* unity-feedback DC sweep that measure.gain_curve reads; 50 mV steps, because
* every step of this sweep takes a gmin stepping under the simulator's HSPICE
* compatibility mode
dc vsweep -1.4 1.4 0.05
let vod1 = v(o1p) - v(o1n)
let vin1 = v(g1p) - v(g1n)
let vod2 = v(o2p) - v(o2n)
let vin2 = v(g2p) - v(g2n)
set wr_singlescale
set wr_vecnames
wrdata ota2_gain.txt vod1 vin1 vod2 vin2
