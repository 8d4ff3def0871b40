* ota2: folded-cascode op-amp of the second integrator, always on
.subckt ota2 VDDA VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B CMSENSE CMGATE

* reference diode, 4 uA from the bias block
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 8 uA
XMT common IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two halves a side for the common centroid
XM1A foldn INP common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B foldn INP common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A foldp INN common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B foldp INN common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS sources, 8 uA each, in 5 um fingers like the replica
XM3 foldn pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 foldp pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS cascodes
XM5 OUTN pcas foldn VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6 OUTP pcas foldp VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS cascodes
XM7 OUTN ncas sinkn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 OUTP ncas sinkp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS sinks under CMFB control, gate joined to CMSENSE one level up as in ota1
XM9 sinkn CMGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM10 sinkp CMGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* PMOS source bias, 2 uA
XMBP pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode bias, 1 uA
* The resistor sets the source Vds (about 0.18 V) and follows the bias current.
XRPC VDDA pcas_source VSS sky130_fd_pr__res_high_po w=0.35 l=190
XMPC pcas pcas pcas_source VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBC pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, 1 uA, sink Vds 0.25 V
XMPN ncas pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNC ncas ncas ncas_source VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNC ncas_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=268

* CMFB reference, a 1/4 replica of one output branch
* Units are stacked in series rather than narrowed, to hold vref within a few mV.
XMR3 replica_fold pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRTa replica_fold IB replica_tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTb replica_tail1 IB replica_tail2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTc replica_tail2 IB replica_tail3 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTd replica_tail3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 vref pcas replica_fold VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR7 vref ncas replica_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9a replica_sink vref replica_stack1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMR9b replica_stack1 vref replica_stack2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMR9c replica_stack2 vref replica_stack3 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMR9d replica_stack3 vref VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* CMFB sense caps
XCCP OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCN OUTN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* CMFB refresh caps, to VCM and vref in P1, across the sense caps in P2
XCRP refresh_topp refresh_bottomp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN refresh_topn refresh_bottomn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XS1N refresh_topp P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P refresh_topp P1B VCM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N refresh_bottomp P1 vref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P refresh_bottomp P1B vref VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N refresh_topn P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P refresh_topn P1B VCM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N refresh_bottomn P1 vref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P refresh_bottomn P1B vref VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XS5N refresh_topp P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P refresh_topp P2B OUTP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N refresh_bottomp P2 CMSENSE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P refresh_bottomp P2B CMSENSE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7N refresh_topn P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P refresh_topn P2B OUTN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N refresh_bottomn P2 CMSENSE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8P refresh_bottomn P2B CMSENSE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2
