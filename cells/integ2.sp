* second integrator: folded cascode OTA, Cs2, Ci2, feedback Cd2
.subckt integ2 VDD VSS INP INN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN OUTP_OTA OUTN_OTA OUTP OUTN
+ PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB

* tail and input pair
xmtail tail VBP VDD VDD sg13_lv_pmos w=70u l=1u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmin1 foldp SUMP tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmin2 foldn SUMN tail tail sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* folding current sinks under common-mode control
xmsinkp foldp cmctl VSS VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmsinkn foldn cmctl VSS VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* NMOS cascodes
xmncp OUTP_OTA VBNC foldp VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmncn OUTN_OTA VBNC foldn VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* PMOS loads
xmpcp OUTP_OTA VBPC topp VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpcn OUTN_OTA VBPC topn VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpsp topp VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmpsn topn VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* switched-capacitor common-mode feedback
* The sampling pair Cs_cm is on the outputs in phase 1, which also loads the holding phase.
* Its gates at v2 and vcm are 2u/4u, which settle Cs_cm in over ten time constants at ss_cold.
xccp cmctl OUTP cap_cmim w=10u l=10u
xccn cmctl OUTN cap_cmim w=10u l=10u
xcmsp cmbp cmap cap_cmim w=5.6u l=5.6u
xcmsn cmbn cman cap_cmim w=5.6u l=5.6u
xmcmopn cmap PH1 OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmopp cmap PH1B OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmonn cman PH1 OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmonp cman PH1B OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmcp cmbp PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmcn cmbn PH1 cmctl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmrpn cmap PH2 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmrpp cmap PH2B VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmrnn cman PH2 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcmrnp cman PH2B VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcmbp cmbp PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcmbn cmbn PH2 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output load that sets the phase margin in the holding phase
xclp OUTP VSS cap_cmim w=14u l=14u
xcln OUTN VSS cap_cmim w=14u l=14u

* capacitors
xcsp tp bsp cap_cmim w=18.2u l=18.2u
xcsn tn bsn cap_cmim w=18.2u l=18.2u
xcdp tdp bdp cap_cmim w=15.75u l=15.75u
xcdn tdn bdn cap_cmim w=15.75u l=15.75u
xcip SUMP OUTP cap_cmim w=25.8u l=25.8u
xcin SUMN OUTN cap_cmim w=25.8u l=25.8u

* Cs2 bottom plates
* Both gates see v1 or vcm near mid-rail, where a 2u/4u gate has 37 kohm at ss_cold and Cs2
* was still charging when phase 1e fell. 12u/24u keeps ten time constants in the window, and
* bottom-plate sampling keeps the larger charge injection signal-independent.
xmsipn bsp PH1 INP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmsipp bsp PH1B INP VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsinn bsn PH1 INN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmsinp bsn PH1B INN VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmscpn bsp PH2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmscpp bsp PH2B VCM VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmscnn bsn PH2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmscnp bsn PH2B VCM VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* Cd2 bottom plates, the vcm reset widened for ten time constants at ss_cold
xmdcpn bdp PH1 VCM VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdcpp bdp PH1B VCM VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmdcnn bdn PH1 VCM VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdcnp bdn PH1B VCM VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmdppn bdp YP VREFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdppp bdp YPB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdpnn bdp YN VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdpnp bdp YNB VREFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdnnn bdn YP VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdnnp bdn YPB VREFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdnpn bdn YN VREFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdnpp bdn YNB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top-plate switches
xmrtp tp PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstp tp PH2E SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrtn tn PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstn tn PH2E SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrtdp tdp PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstdp tdp PH2E SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrtdn tdn PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstdn tdn PH2E SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends integ2
