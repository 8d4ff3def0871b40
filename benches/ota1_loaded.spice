* ota1 loaded by its integrator in the integrating phase, loop broken at its inputs

* supplies and reference levels
Vdda vdda 0 {vdd}
Vvcm vcm 0 0.9
Vrefp refp 0 1.35
Vrefn refn 0 0.45
* bias block on a supply of its own, its second output into an op-amp input diode
Vddb vddb 0 {vdd}
XBIAS vddb 0 ib ib_spare bias
XSPARE ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating phase, OTA enabled
Ven en 0 {vdd}
Venb enb 0 0
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

xdut vdda 0 gp gn outp outn outp outn vcm ib en enb p1 p1b p2 p2b cms cmg ota1

* Cs1, bottom plates on the references
XCSP sp refn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
XCSN sn refp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4

* Ci1
XCIP sp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
XCIN sn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16

* Cs2 of the second integrator
XC2P outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
XC2N outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2

* estimated wire load on the summing nodes
CWSP sp 0 20f
CWSN sn 0 20f

* loop break at the OTA inputs, with the DC sweep sources in series
* Loop gain comes from Middlebrook's double injection (voltage and current),
* which stays exact with the capacitive load on both sides of the break.
Vsweep sweep 0 0
Esp mp sp sweep 0 0.5
Esn mn sn sweep 0 -0.5
Vinjp gp mp dc 0 ac 1
Vinjn gn mn dc 0 ac 1 180
Iinjp 0 gp dc 0 ac 0
Iinjn 0 gn dc 0 ac 0

* common-mode loop break between the CMFB sense node and the sink gates
Vcinj cmg cms dc 0 ac 0
Icinj 0 cmg dc 0 ac 0

* DC paths: unity feedback for the differential point, and the CMFB gate at
* the level the switched-capacitor loop settles to (vref plus the output
* common-mode error). The noiseless 1 Gohm resistors are open above a few Hz,
* and gain and noise are taken at the OTA pins, so they do not enter either.
Rdcp outp sn 1e9 noisy=0
Rdcn outn sp 1e9 noisy=0
Bcm cmset 0 v = v(xdut.vref) + v(cmdc) - v(vcm)
Rcm cmset cmg 1e9 noisy=0

* The output common mode reaches Bcm only at DC, through a low-pass of about
* 1e-13 Hz, so that Bcm closes no second common-mode loop in the AC runs.
Ecmsense cmout 0 value = {0.5*(v(outp) + v(outn))}
Lcm cmout cmdc 1e12
Rcmdc cmdc 0 1 noisy=0
