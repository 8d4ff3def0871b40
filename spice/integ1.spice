* integ1: first integrator, switched op-amp, a = Cs1/Ci1 = 0.25

.subckt integ1 VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB CAL CALB DP DPB DN DNB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB EN1 EN1B CHI CHIB CHO CHOB

* Mid-rail switches are LVT transmission gates. Standard-Vt gates reach 50 kohm at
* 0.9 V in ss at 1.62 V and -20 C, where these stay under 2 kohm.

* cal mux, P side: VINP when CAL is low, VCM when it is high
XMCALIP XINP CALB VINP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCALIPP XINP CAL VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCALCP XINP CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCALCPP XINP CALB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cal mux, N side
XMCALIN XINN CALB VINN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCALINP XINN CAL VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCALCN XINN CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCALCNP XINN CALB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input sampling, bottom plates, late phase
XMS1P BOTP P1 XINP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS1PP BOTP P1B XINP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1N BOTN P1 XINN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS1NP BOTN P1B XINN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC, P side: REFP on DP, REFN on DN
XMDPP BOTP DP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDPPP BOTP DPB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDNP BOTP DN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDNPP BOTP DNB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAC, N side: REFN on DP, REFP on DN
XMDPN BOTN DP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDPNP BOTN DPB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDNN BOTN DN REFP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDNNP BOTN DNB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top plates to VCM, early phase
XMTCP TOPP P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTCPP TOPP P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTCN TOPN P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTCNP TOPN P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top plates to the summing nodes, early phase
* Wider than the sampling gates because this resistance sits inside the
* integrating loop and its pole must stay well above the loop's unity gain.
XMTSP TOPP P2E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTSPP TOPP P2EB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTSN TOPN P2E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTSNP TOPN P2EB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cs1, 4 x 250 fF a side, top plate on the op-amp side
XCSP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci1, 16 x 250 fF a side, top plate on the summing node
XCIP1 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP6 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP7 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP8 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP9 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP10 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP11 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP12 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP13 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP14 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP15 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP16 SUMP V1P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN6 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN7 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN8 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN9 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN10 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN11 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN12 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN13 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN14 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN15 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN16 SUMN V1N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* input chopper, straight when CHI is low
* It swaps the op-amp's gates between the summing nodes right after EN1
* falls, while both nodes still sit at the virtual ground, so the gate charge
* that moves with them is the same on both sides. Sized as the sampling gates:
* the gate sees no DC current and 2 kohm adds little noise.
XMCIS1 OTAINP CHIB SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCIS1P OTAINP CHI SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCIS2 OTAINN CHIB SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCIS2P OTAINN CHI SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCIX1 OTAINP CHI SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCIX1P OTAINP CHIB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCIX2 OTAINN CHI SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCIX2P OTAINN CHIB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output chopper, straight when CHO is low
* In the integrating loop like the top-plate gates, so as wide as they are.
XMCOS1 V1P CHOB OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCOS1P V1P CHO OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOS2 V1N CHOB OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCOS2P V1N CHO OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOX1 V1N CHO OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCOX1P V1N CHOB OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOX2 V1P CHO OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCOX2P V1P CHOB OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* op-amp: P-side charge enters INN when straight, so V1P rises with VINP
* The CMFB caps sense V1P and V1N, outside the chopper.
XOTA VDDA VSS OTAINP OTAINN OTAOUTP OTAOUTN V1P V1N VCM IB EN1 EN1B P1 P1B P2 P2B CMFB CMFB ota1

.ends integ1
