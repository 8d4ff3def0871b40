* Two integrators as the model reads them from a cells file: MIM units
* between the named nets, and extracted capacitance on integ1's summing nodes
* and Cs1 top plates. Written for tests/test_blocks.py.
.subckt integ1 VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB
X1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X2 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X3 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X4 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X5 sump V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X6 sump V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X7 sump V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X8 sump V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X9 sumn V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X10 sumn V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X11 sumn V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X12 sumn V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C1 sump VSS 100e-15
C2 sumn VSS 100e-15
C3 topp VSS 10e-15
C4 topn VSS 10e-15
.ends integ1
