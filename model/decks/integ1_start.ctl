* Two cycles from the operating point, then both CMFB gates are started where
* they end, at the same phase of the clock as time zero. A 100 ns step is
* enough here: the levels agree with a 20 ns run within 0.1 mV.
tran 10n 7.8125e-6 0 100n
let ota1_cmfb_level = v(xdut.cmfb)[length(time) - 1]
let ota2_cmfb_level = v(xload.cmfb)[length(time) - 1]
alterparam ota1_cmfb_start = $&ota1_cmfb_level
alterparam ota2_cmfb_start = $&ota2_cmfb_level
reset
