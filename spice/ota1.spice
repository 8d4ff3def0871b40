* ota1: switched folded-cascode op-amp of the first integrator
.subckt ota1 VDDA VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB EN ENB P1 P1B P2 P2B CMSENSE CMGATE

* reference diode, 4 uA from the bias block
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 24 uA, cut by EN in series
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS common EN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, area set by 1/f noise, two halves a side for the common centroid
XM1A foldn INP common VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM1B foldn INP common VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM2A foldp INN common VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM2B foldp INN common VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* PMOS sources, about 18 uA each, in 10 um fingers like the replica
XM3 foldn pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM4 foldp pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* PMOS cascodes, standard Vt: the LVT ones lost gain at the top of the swing
* and leaked the outputs upwards while the bias is off
XM5 OUTN pcas_gate foldn VDDA sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM6 OUTP pcas_gate foldp VDDA sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* NMOS cascodes, standard Vt to keep the off-state leakage low
XM7 OUTN ncas_gate sinkn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8 OUTP ncas_gate sinkp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS sinks under CMFB control, long for 1/f noise
* The gate is a port of its own, joined to CMSENSE one level up, so that the
* AC bench can break the common-mode loop there.
XM9 sinkn CMGATE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM10 sinkp CMGATE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS source bias, 2 uA
XMBP pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode bias, 2 uA
* The resistor sets the source Vds (0.13 V at ss_cold, 0.19 V at ff_hot) and
* follows the bias current; it is short so that the cascode keeps its Vds at
* 1.62 V with the output 0.4 V above VCM.
XRPC VDDA pcas_source VSS sky130_fd_pr__res_high_po w=0.35 l=75
XMPC pcas pcas pcas_source VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBC pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode bias, 2 uA, sink Vds 0.25 V
XMPN ncas pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC ncas ncas ncas_source VSS sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.484 as=0.484 pd=3.92 ps=3.92
XRNC ncas_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=134

* bias line decoupling, the PMOS cap is low Vt so it stays inverted at ss_cold
XCPC VDDA pcas VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNC ncas VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate switches
XSPC1 pcas_gate ENB pcas VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPC2 pcas_gate EN pcas VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPC3 pcas_gate EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNC1 ncas_gate EN ncas VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNC2 ncas_gate ENB ncas VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNC3 ncas_gate ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMFB reference, a 1/6 replica of one output branch that EN never switches
* The replica repeats the finger widths of the branch and scales by stacking
* units in series, because narrow devices shift vref by tens of mV.
XMR3 replica_fold pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRTa replica_fold IB replica_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTb replica_tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 vref pcas replica_fold VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR7 vref ncas replica_sink VSS sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.484 as=0.484 pd=3.92 ps=3.92
XMR9a replica_sink vref replica_stack1 VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9b replica_stack1 vref replica_stack2 VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9c replica_stack2 vref replica_stack3 VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9d replica_stack3 vref replica_stack4 VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9e replica_stack4 vref replica_stack5 VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9f replica_stack5 vref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CMFB sense caps
* They sense at SENSEP and SENSEN, on the integrator's side of the output
* chopper, so that the chopper swaps no more than the drains of the output stack.
XCCP SENSEP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCCN SENSEN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* CMFB refresh caps, to VCM and vref in P1, across the sense caps in P2
XCRP refresh_topp refresh_bottomp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCRN refresh_topn refresh_bottomn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

XS1N refresh_topp P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P refresh_topp P1B VCM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N refresh_bottomp P1 vref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P refresh_bottomp P1B vref VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N refresh_topn P1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P refresh_topn P1B VCM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N refresh_bottomn P1 vref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P refresh_bottomn P1B vref VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XS5N refresh_topp P2 SENSEP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P refresh_topp P2B SENSEP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N refresh_bottomp P2 CMSENSE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P refresh_bottomp P2B CMSENSE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7N refresh_topn P2 SENSEN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P refresh_topn P2B SENSEN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N refresh_bottomn P2 CMSENSE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8P refresh_bottomn P2B CMSENSE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
