* open-loop gain against output swing, from a unity-feedback DC sweep that
* measure.gain_curve reads; 25 mV steps, because every step of this sweep
* takes a gmin stepping under the simulator's HSPICE compatibility mode
dc vsweep -1.4 1.4 0.025
let vod = v(outp) - v(outn)
let vin = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata ota1_gain.txt vod vin
