* sdm_top: modulator wiring

.subckt sdm_top VDDA VDDD VSS CLK VINP VINN VCM REFP REFN CAL CHOP Y

XBIAS VDDA VSS IB1 IB2 bias

XCLK VDDD VSS CLK CHOP P1 P1B P1E P1EB P2 P2B P2E P2EB EN1 EN1B CLKC CHI CHIB CHO CHOB clockgen

XDAC VDDD VSS Y YB P2 CAL DP DPB DN DNB CALI CALIB daclogic

XI1 VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB1 CALI CALIB DP DPB DN DNB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB EN1 EN1B CHI CHIB CHO CHOB integ1

XI2 VDDA VSS V1P V1N VCM REFP REFN V2P V2N IB2 DP DPB DN DNB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB integ2

XCMP VDDA VSS V2P V2N CLKC Y YB comparator

* wire load estimates between the blocks
* The first integrator's own wiring comes from its extraction; this is the run
* from its outputs to the second integrator.
CWV1P V1P VSS 40f
CWV1N V1N VSS 40f

.ends sdm_top
