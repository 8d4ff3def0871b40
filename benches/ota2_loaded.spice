* ota2 loaded by its integrator in both phase configurations, loops broken at the inputs

* supplies and reference levels
Vdda1 vdda1 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vddc vddc 0 {vdd}
Vvcm vcm 0 0.9
Vrefp refp 0 1.35
Vrefn refn 0 0.45
* bias block on a supply of its own, one output for each configuration
Vddb vddb 0 {vdd}
XBIAS vddb 0 ib1 ib2 bias
Vhi hi 0 {vdd}
Vclkc clkc 0 0

* configuration 1 (P1): Cs2 dumps into the summing node, Cs3 off it
x1 vdda1 0 g1p g1n o1p o1n vcm ib1 hi 0 0 hi cm1s cm1g ota2
XCS21P s1p vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XCS21N s1n vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XCI1P s1p o1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCI1N s1n o1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
CW1P s1p 0 20f
CW1N s1n 0 20f
xc1 vddc 0 o1p o1n clkc y1 y1b comparator

* configuration 2 (P2): Cs3 on the summing node, bottom plates on the references
x2 vdda2 0 g2p g2n o2p o2n vcm ib2 0 hi hi 0 cm2s cm2g ota2
XCS32P s2p refn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS32N s2n refp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2P s2p o2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCI2N s2n o2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
CW2P s2p 0 20f
CW2N s2n 0 20f
xc2 vddc 0 o2p o2n clkc y2 y2b comparator

* loop breaks at the OTA inputs, with the DC sweep sources in series
* Loop gain comes from Middlebrook's double injection (voltage and current),
* which stays exact with the capacitive load on both sides of the break.
Vsweep sweep 0 0
E1p m1p s1p sweep 0 0.5
E1n m1n s1n sweep 0 -0.5
Vi1p g1p m1p dc 0 ac 1
Vi1n g1n m1n dc 0 ac 1 180
Ii1p 0 g1p dc 0 ac 0
Ii1n 0 g1n dc 0 ac 0
E2p m2p s2p sweep 0 0.5
E2n m2n s2n sweep 0 -0.5
Vi2p g2p m2p dc 0 ac 1
Vi2n g2n m2n dc 0 ac 1 180
Ii2p 0 g2p dc 0 ac 0
Ii2n 0 g2n dc 0 ac 0

* common-mode loop breaks between the CMFB sense nodes and the sink gates
Vc1 cm1g cm1s dc 0 ac 0
Ic1 0 cm1g dc 0 ac 0
Vc2 cm2g cm2s dc 0 ac 0
Ic2 0 cm2g dc 0 ac 0

* DC paths: unity feedback for the differential point, and the CMFB gate at
* the level the switched-capacitor loop settles to (vref plus the output
* common-mode error). The noiseless 1 Gohm resistors are open above a few Hz,
* and the gain is taken at the OTA pins, so they do not enter it.
Rd1p o1p s1n 1e9 noisy=0
Rd1n o1n s1p 1e9 noisy=0
B1cm cm1 0 v = v(x1.vref) + v(cm1dc) - v(vcm)
R1cm cm1 cm1g 1e9 noisy=0
Rd2p o2p s2n 1e9 noisy=0
Rd2n o2n s2p 1e9 noisy=0
B2cm cm2 0 v = v(x2.vref) + v(cm2dc) - v(vcm)
R2cm cm2 cm2g 1e9 noisy=0

* The output common mode reaches B1cm and B2cm only at DC, through low-passes
* of about 1e-13 Hz, so that they close no second common-mode loop in AC runs.
E1sense cm1out 0 value = {0.5*(v(o1p) + v(o1n))}
L1cm cm1out cm1dc 1e12
R1cmdc cm1dc 0 1 noisy=0
E2sense cm2out 0 value = {0.5*(v(o2p) + v(o2n))}
L2cm cm2out cm2dc 1e12
R2cmdc cm2dc 0 1 noisy=0
