* reference and bias generator
.subckt bias VDD VSS IBIAS VREFP VREFN VCM VCMI VBP VBPC VBNC VBN

* input diode, also the NMOS sink reference
xmdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcvbn IBIAS VSS cap_cmim w=20u l=20u

* NMOS mirrors
xmmp VBP IBIAS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmmpc VBPC IBIAS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CMFB reference for the sinks
* The switched-capacitor CMFB copies VBN onto the sink gates, so the output
* common mode sits at vcm plus the difference between the gate voltage the sinks
* need and VBN. 11.5u/2u puts VBN within 8 mV of that voltage for both OTAs at
* every corner.
xmpvbn VBN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnvbn VBN VBN VSS VSS sg13_lv_nmos w=11.5u l=2u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
xcvbn2 VBN VSS cap_cmim w=20u l=20u

* PMOS source bias
xmpdiode VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcvbp VBP VDD cap_cmim w=20u l=20u

* PMOS cascode bias
xmpcbot pcx VBPC VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpctop VBPC VBPC pcx VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcvbpc VBPC VSS cap_cmim w=20u l=20u

* NMOS cascode bias
xmpnc VBNC VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnctop VBNC VBNC ncx VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmncbot ncx VBNC VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvbnc VBNC VSS cap_cmim w=20u l=20u

* vcm divider
xrcmp VREFP VCM VSS rppd w=1u l=77u
xrcmn VCM VREFN VSS rppd w=1u l=77u
xccm VCM VSS cap_cmim w=50u l=50u

* vcmi divider
xrcip VREFN VCMI VSS rppd w=1u l=77u
xrcin VCMI VSS VSS rppd w=1u l=462u
xccmi VCMI VSS cap_cmim w=50u l=50u

.ends bias
