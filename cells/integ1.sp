* first integrator: folded cascode OTA, Cs1, Ci1, resonator Cg
.subckt integ1 VDD VSS BP BN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN SUMP SUMN V2P V2N
+ OUTP_OTA OUTN_OTA OUTP OUTN PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD

* tail and input pair
xmtail tail VBP VDD VDD sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmin1 foldp SUMP tail tail sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmin2 foldn SUMN tail tail sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* folding current sinks under common-mode control
xmsinkp foldp cmctl VSS VSS sg13_lv_nmos w=150u l=2u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
xmsinkn foldn cmctl VSS VSS sg13_lv_nmos w=150u l=2u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u

* NMOS cascodes
xmncp OUTP_OTA VBNC foldp VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmncn OUTN_OTA VBNC foldn VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* PMOS loads
xmpcp OUTP_OTA VBPC topp VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmpcn OUTN_OTA VBPC topn VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmpsp topp VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpsn topn VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* switched-capacitor common-mode feedback
* The sampling pair Cs_cm is on the outputs in phase 1, which also loads the holding phase.
xccp cmctl OUTP cap_cmim w=30u l=30u
xccn cmctl OUTN cap_cmim w=30u l=30u
xcmsp cmbp cmap cap_cmim w=8u l=8u
xcmsn cmbn cman cap_cmim w=8u l=8u
xmcmopn cmap PH1 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmopp cmap PH1B OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmonn cman PH1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmonp cman PH1B OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmcp cmbp PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmcn cmbn PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmrpn cmap PH2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmrpp cmap PH2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmrnn cman PH2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmrnp cman PH2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xmtrp tp PH1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtrn tn PH1E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
xmgspn gbp PH1 V2P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgspp gbp PH1B V2P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgsnn gbn PH1 V2N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgsnp gbn PH1B V2N VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgcpn gbp PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgcpp gbp PH2B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgcnn gbn PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgcnp gbn PH2B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgrp gtp PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrn gtn PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdp gtp GD SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgdn gtn GD SUMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends integ1
