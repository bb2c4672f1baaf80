* modulator: Yards top level, wiring only
*
* Included by the decks and never listed in signoff, so the listed leaf blocks
* keep their own views. Each OTA output is joined to its output net here, and each
* booster output of the first integrator to its cascode gate. The stability benches
* break those joins with Tian's probe instead. Wire loads are estimated from a
* floorplan of about 250 x 200 um, at roughly 0.1 fF/um for Metal2 over substrate.

.subckt modulator VDD VSS INP INN VREFP VREFN IBIAS CLK T0 T1 T2 T3 T4 T5 RES_EN BIT

* references and biases
xbias VDD VSS IBIAS VREFP VREFN VCM VCMI VBP VBPC VBNC VBN bias

* phases and DAC selects
xclk VDD VSS CLK BIT QB RES_EN PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD CK clockgen

* input sampling
xswp VDD VSS INP BP PH1 PH1B bootswitch
xswn VDD VSS INN BN PH1 PH1B bootswitch

* loop filter
xint1 VDD VSS BP BN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN SUMP SUMN V2P V2N V1P V1N V1P V1N
+ PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD BG1P BG1N BG1P BG1N integ1
xint2 VDD VSS V1P V1N VREFP VREFN VCM VCMI VBP VBPC VBNC VBN V2P V2N V2P V2N
+ PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB integ2

* quantizer
xcmp VDD VSS V2P V2N CK BIT QB comparator

* offset trim at the first summing node
xtrim VDD VSS T0 T1 T2 T3 T4 T5 VREFP VREFN VCMI SUMP SUMN
+ PH1 PH1B PH1E PH2 PH2B PH2E trimdac

* wire loads, phases run the length of both integrators and the trim array
xw_ph1 PH1 VSS cparasitic c=30f
xw_ph1b PH1B VSS cparasitic c=30f
xw_ph1e PH1E VSS cparasitic c=30f
xw_ph2 PH2 VSS cparasitic c=30f
xw_ph2b PH2B VSS cparasitic c=30f
xw_ph2e PH2E VSS cparasitic c=30f
xw_yp YP VSS cparasitic c=15f
xw_ypb YPB VSS cparasitic c=15f
xw_yn YN VSS cparasitic c=15f
xw_ynb YNB VSS cparasitic c=15f
xw_gd GD VSS cparasitic c=10f
xw_ck CK VSS cparasitic c=8f
xw_q BIT VSS cparasitic c=8f
xw_qb QB VSS cparasitic c=8f

* wire loads, analog nets between blocks
xw_bp BP VSS cparasitic c=5f
xw_bn BN VSS cparasitic c=5f
xw_sump SUMP VSS cparasitic c=4f
xw_sumn SUMN VSS cparasitic c=4f
xw_v1p V1P VSS cparasitic c=6f
xw_v1n V1N VSS cparasitic c=6f
xw_v2p V2P VSS cparasitic c=8f
xw_v2n V2N VSS cparasitic c=8f
xw_vcm VCM VSS cparasitic c=15f
xw_vcmi VCMI VSS cparasitic c=15f
xw_vbp VBP VSS cparasitic c=10f
xw_vbpc VBPC VSS cparasitic c=10f
xw_vbnc VBNC VSS cparasitic c=10f
xw_vbn VBN VSS cparasitic c=10f
xw_inp INP VSS cparasitic c=5f
xw_inn INN VSS cparasitic c=5f
xw_vrefp VREFP VSS cparasitic c=20f
xw_vrefn VREFN VSS cparasitic c=20f
xw_ibias IBIAS VSS cparasitic c=5f
xw_clk CLK VSS cparasitic c=5f

* wire loads, trim bits and the resonator enable from the logic
xw_t0 T0 VSS cparasitic c=5f
xw_t1 T1 VSS cparasitic c=5f
xw_t2 T2 VSS cparasitic c=5f
xw_t3 T3 VSS cparasitic c=5f
xw_t4 T4 VSS cparasitic c=5f
xw_t5 T5 VSS cparasitic c=5f
xw_res RES_EN VSS cparasitic c=5f
.ends modulator
