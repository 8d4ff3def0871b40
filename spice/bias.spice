* bias: constant-gm reference with two 4 uA PMOS outputs

.subckt bias VDDA VSS IB1 IB2

* beta multiplier core, about 1 uA a branch
* L = 5 PMOS keeps the mirror error under 0.5% from 0.4 to 1.1 V on the outputs
XMP1 vn vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4, four units of MN1
XMN2A vp vn vr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B vp vn vr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C vp vn vr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D vp vn vr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 57 kohm, sets 1 uA at tt
XR1 vr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=120

* start-up
* The detector MU takes its supply from vp, not VDDA. While the core is off vp sits
* near VDDA and vn at 0, so MU pulls x high and MS pulls vp down. Once the core runs,
* vp - vn is below the PMOS threshold and MD holds x at 0, so nothing but leakage flows.
XMS vp x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU x vn vp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD x vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB1 output, four core units
XMO1A IB1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B IB1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1C IB1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1D IB1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IB2 output, four core units
XMO2A IB2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B IB2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2C IB2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2D IB2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
