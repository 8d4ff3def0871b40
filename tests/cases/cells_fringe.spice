* integ1 as an extraction gives it, with every kind of capacitor at its
* summing node: fringe between the plates of Ci1 and Cs1, to the other side's
* far plate, between the summing nodes, within the joined nets, to ground, and
* on the op-amp's side of the chopper. Written for tests/test_blocks.py.
.subckt integ1 VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB
X1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X2 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X3 sump V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X4 sumn V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C1 sump V1P 20e-15
C2 sumn V1N 20e-15
C3 sump V1N 2e-15
C4 sumn V1P 2e-15
C5 topp botp 5e-15
C6 topn botn 5e-15
C7 sump sumn 1e-15
C8 sump topp 50e-15
C9 sumn topn 50e-15
C10 sump VSS 30e-15
C11 sumn VSS 30e-15
C12 otainp VSS 8e-15
C13 otainn VSS 8e-15
C14 otainp otainn 1e-15
.ends integ1
