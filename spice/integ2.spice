* integ2: second integrator, c = Cs2/Ci2 = 0.5, b = Cs3/Ci2 = 0.25

.subckt integ2 VDDA VSS V1P V1N VCM REFP REFN V2P V2N IB DP DPB DN DNB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB

* Cs2 tracks the first integrator in P2 and is sampled when P2E falls,
* then dumps c v1 into Ci2 in P1. Cs3 holds zero charge in P1 and takes
* the DAC step -b y in P2. All gates are LVT, as in the first integrator.

* Cs2 bottom plates: v1 in P2, VCM in P1
XMB2P BOT2P P2 V1P VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2PP BOT2P P2B V1P VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2N BOT2N P2 V1N VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2NP BOT2N P2B V1N VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2CP BOT2P P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2CPP BOT2P P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2CN BOT2N P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2CNP BOT2N P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cs2 top plates: VCM in P2 (early), summing node in P1 (early)
XMT2CP TOP2P P2E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2CPP TOP2P P2EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2CN TOP2N P2E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2CNP TOP2N P2EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2SP TOP2P P1E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2SPP TOP2P P1EB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2SN TOP2N P1E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2SNP TOP2N P1EB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cs3 bottom plates: VCM in P1, DAC in P2 (P side REFP on DP, N side REFN on DP)
XMB3CP BOT3P P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3CPP BOT3P P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3CN BOT3N P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3CNP BOT3N P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3PP BOT3P DP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3PPP BOT3P DPB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3NP BOT3P DN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3NPP BOT3P DNB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3PN BOT3N DP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3PNP BOT3N DPB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3NN BOT3N DN REFP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3NNP BOT3N DNB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cs3 top plates: VCM in P1 (early), summing node in P2 (early)
XMT3CP TOP3P P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3CPP TOP3P P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3CN TOP3N P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3CNP TOP3N P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3SP TOP3P P2E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3SPP TOP3P P2EB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3SN TOP3N P2E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3SNP TOP3N P2EB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cs2, 2 x 250 fF a side
XCS2P1 TOP2P BOT2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2P2 TOP2P BOT2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2N1 TOP2N BOT2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2N2 TOP2N BOT2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cs3, 1 x 250 fF a side
XCS3P1 TOP3P BOT3P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS3N1 TOP3N BOT3N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci2, 4 x 250 fF a side, top plate on the summing node
XCIP1 SUMP V2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 SUMP V2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 SUMP V2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 SUMP V2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1 SUMN V2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 SUMN V2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 SUMN V2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 SUMN V2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* op-amp: P-side charge enters INN, so V2P rises with V1P
XOTA VDDA VSS SUMN SUMP V2P V2N VCM IB P1 P1B P2 P2B CMFB CMFB ota2

.ends integ2
