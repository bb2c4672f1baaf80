* first integrator: folded cascode OTA, Cs1, Ci1, resonator Cg
.subckt integ1 VDD VSS BP BN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN SUMP SUMN V2P V2N
+ OUTP_OTA OUTN_OTA OUTP OUTN PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD
+ BGP_BOOST BGN_BOOST BGP BGN

* tail and input pair
* 18 times the VBP diode, 180 uA, for about 40 MHz of loop gain crossover in phase 2
xmtail tail VBP VDD VDD sg13_lv_pmos w=180u l=1u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u
* wide for weak inversion and the most gm per microampere, 1u for matching
xmin1 foldp SUMP tail tail sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmin2 foldn SUMN tail tail sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* folding current sinks under common-mode control
* half the tail plus the output branch, 265 uA at tt, at the current density of the VBN
* diode so that the common-mode loop settles the outputs on vcm, in 15.1u fingers (10 nm grid)
xmsinkp foldp cmctl VSS VSS sg13_lv_nmos w=241.6u l=2u ng=16 as=50.434p ad=45.904p ps=278.48u pd=247.68u
xmsinkn foldn cmctl VSS VSS sg13_lv_nmos w=241.6u l=2u ng=16 as=50.434p ad=45.904p ps=278.48u pd=247.68u

* NMOS cascodes, gain boosted
* wide for a low saturation voltage at the bottom of the swing, and 1u because at 0.5u
* the threshold is 0.1 V higher, which pushes the gate beyond the booster's output range
xmncp OUTP_OTA BGP foldp VSS sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmncn OUTN_OTA BGN foldn VSS sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* PMOS loads
* 104 uA per branch at ss_cold and 151 uA at tt, at least 9 uA over half the tail at every
* corner, so the cascodes stay on when the pair is fully switched. A cascode that turns off
* leaves its booster near the rail and the large steps still unsettled at the end of phase 2.
* The tail follows VBP and the loads follow VBN, so the margin is smallest at ss_cold.
* 440u keeps them near weak inversion, with 0.15 V of saturation voltage at 85 C.
xmpsp topp vbpl VDD VDD sg13_lv_pmos w=440u l=1u ng=40 as=86.9p ad=83.6p ps=477.8u pd=455.2u
xmpsn topn vbpl VDD VDD sg13_lv_pmos w=440u l=1u ng=40 as=86.9p ad=83.6p ps=477.8u pd=455.2u
* low saturation voltage for the top of the swing
xmpcp OUTP_OTA vbpcl topp VDD sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmpcn OUTN_OTA vbpcl topn VDD sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* load biases
* The shared VBP and VBPC bias the loads at four times this density, which leaves no room
* at ss_hot for a 0.2 V swing above vcm, so the loads take their own, each from about 7 uA at tt.
xmlpn vbpl VBN VSS VSS sg13_lv_nmos w=7.5u l=2u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xmlpd vbpl vbpl VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* cascode bias, the narrow bottom device puts the load drains 0.2 V below VDD at ss_hot
xmlcn vbpcl VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmlct vbpcl vbpcl pcxl VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmlcb pcxl vbpcl VDD VDD sg13_lv_pmos w=2u l=1.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode boost amplifiers, one per side
* The folding node sits near 0.16 V, too low for an NMOS input, so each booster is a PMOS
* pair that compares its folding node with fref and drives the cascode gate from an NMOS
* mirror. 8 uA tails from VBP, since 16 uA gave no better settling at the slow corners.
* Each output has its own port, joined to its cascode gate outside the cell as the OTA
* outputs are, so the ota1 bench can break the booster loop.
xmbtp btp VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmbip BGP_BOOST foldp btp btp sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbrp bdp fref btp btp sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmblp bdp bdp VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmbop BGP_BOOST bdp VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmbtn btn VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmbin BGN_BOOST foldn btn btn sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbrn bdn fref btn btn sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbln bdn bdn VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmbon BGN_BOOST bdn VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* folding node reference, a follower from VBNC at about 1 uA
* 1u/2u puts fref at 0.14 V at ss_cold and 0.19 V at ff_hot, near the sinks' saturation
* voltage and low enough to leave the cascodes 0.15 V at the bottom of the swing.
xmrf VDD VBNC fref VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrs fref VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switched-capacitor common-mode feedback
* Cc is 0.6 pF per side because it loads the outputs in phase 2. The sampling pair Cs_cm
* is on the outputs in phase 1.
xccp cmctl OUTP cap_cmim w=20u l=20u
xccn cmctl OUTN cap_cmim w=20u l=20u
xcmsp cmbp cmap cap_cmim w=8u l=8u
xcmsn cmbn cman cap_cmim w=8u l=8u
* The gates onto the outputs and the vcm resets pass mid-rail, where 1u/2u is 74 kohm at
* ss_cold. At 4u/8u they are 13 kohm, 1.4 ns on Cs_cm (0.106 pF at wcs).
xmcmopn cmap PH1 OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmopp cmap PH1B OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcmonn cman PH1 OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmonp cman PH1B OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcmcp cmbp PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmcn cmbn PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmrpn cmap PH2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmrpp cmap PH2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcmrnn cman PH2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmrnp cman PH2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcmbp cmbp PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmbn cmbn PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sampling and integrating capacitors, 20.35u units (0.63 pF) so Ci1 = 3 Cs1 exactly
xcsp1 tp BP cap_cmim w=20.35u l=20.35u
xcsp2 tp BP cap_cmim w=20.35u l=20.35u
xcsp3 tp BP cap_cmim w=20.35u l=20.35u
xcsp4 tp BP cap_cmim w=20.35u l=20.35u
xcsn1 tn BN cap_cmim w=20.35u l=20.35u
xcsn2 tn BN cap_cmim w=20.35u l=20.35u
xcsn3 tn BN cap_cmim w=20.35u l=20.35u
xcsn4 tn BN cap_cmim w=20.35u l=20.35u
xcip1 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip2 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip3 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip4 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip5 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip6 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip7 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip8 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip9 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip10 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip11 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcip12 SUMP OUTP cap_cmim w=20.35u l=20.35u
xcin1 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin2 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin3 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin4 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin5 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin6 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin7 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin8 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin9 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin10 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin11 SUMN OUTN cap_cmim w=20.35u l=20.35u
xcin12 SUMN OUTN cap_cmim w=20.35u l=20.35u

* reference switches on the Cs1 bottom plates
xmrppn BP YP VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrppp BP YPB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmrpnn BP YN VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrpnp BP YNB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmrnnn BN YP VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrnnp BN YPB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmrnpn BN YN VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrnpp BN YNB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* top-plate switches
* The reset switches are wide because they are in series with the 1 kohm source while Cs1
* tracks. At 4u they added about 0.6 kohm at ss_hot, and Cs1 kept 0.3 mV of the previous
* phase 2 reference at the end of phase 1.
xmtrp tp PH1E VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtrn tn PH1E VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtsp tp PH2E SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmtsn tn PH2E SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* resonator: Cg samples v2 in phase 1 and is dumped crossed in phase 2
* Cg in four 1.4u units, the trim array's unit
xcgp1 gtp gbp cap_cmim w=1.4u l=1.4u
xcgp2 gtp gbp cap_cmim w=1.4u l=1.4u
xcgp3 gtp gbp cap_cmim w=1.4u l=1.4u
xcgp4 gtp gbp cap_cmim w=1.4u l=1.4u
xcgn1 gtn gbn cap_cmim w=1.4u l=1.4u
xcgn2 gtn gbn cap_cmim w=1.4u l=1.4u
xcgn3 gtn gbn cap_cmim w=1.4u l=1.4u
xcgn4 gtn gbn cap_cmim w=1.4u l=1.4u
* The bottom-plate gates pass v2 and vcm near mid-rail and charge Cg with about 45 fF of
* wiring, so at 0.5u/1u they kept only three time constants in a phase at ss_cold.
xmgspn gbp PH1 V2P VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgspp gbp PH1B V2P VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmgsnn gbn PH1 V2N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgsnp gbn PH1B V2N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmgcpn gbp PH2 VCM VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgcpp gbp PH2B VCM VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmgcnn gbn PH2 VCM VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgcnp gbn PH2B VCM VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmgrp gtp PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrn gtn PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdp gtp GD SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdn gtn GD SUMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends integ1
