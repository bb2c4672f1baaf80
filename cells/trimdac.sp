* trimdac: 6-bit offset-binary trim at the first summing node
*
* Each bit drives 2^k unit cmims per side. Every unit is switched every cycle,
* like Cs1, and its bit picks which reference its bottom plate sees in each phase.
* Bit k high on the P side: VREFP in phase 1, VREFN in phase 2, so the unit adds
* a positive input offset of Cu*Vref/Cs1 per side. The mux nodes MA/MB are static
* between trim updates.

.subckt trimunit VDD VSS B VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E units=1
* bit inverter, minimum size, static between updates
XMIP BB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN BB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference mux, MA = B ? VREFP : VREFN and MB the other one
* 1u/2u keeps the series resistance with the phase gates near 2 kohm
XMA1N MA B VREFP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1P MA BB VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA0N MA BB VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA0P MA B VREFN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1N MB B VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1P MB BB VREFN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB0N MB BB VREFP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB0P MB B VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom plates, P side MA then MB, N side MB then MA
* 0.5u/1u gates: the largest group is 101 fF, so tau stays under 0.5 ns
XBP1N BOTP PH1 MA VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP1P BOTP PH1B MA VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP2N BOTP PH2 MB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP2P BOTP PH2B MB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN1N BOTN PH1 MB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBN1P BOTN PH1B MB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2N BOTN PH2 MA VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBN2P BOTN PH2B MA VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates near vcmi, NMOS alone
* minimum width keeps the drain load on the summing node small
XTP1 TOPP PH1E VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP2 TOPP PH2E SUMP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTN1 TOPN PH1E VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTN2 TOPN PH2E SUMN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* unit capacitors, 1.4 um square is 3.16 fF with its perimeter term
XCP TOPP BOTP cap_cmim w=1.4u l=1.4u m=units
XCN TOPN BOTN cap_cmim w=1.4u l=1.4u m=units
.ends trimunit

.subckt trimdac VDD VSS T0 T1 T2 T3 T4 T5 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
X0 VDD VSS T0 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=1
X1 VDD VSS T1 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=2
X2 VDD VSS T2 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=4
X3 VDD VSS T3 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=8
X4 VDD VSS T4 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=16
X5 VDD VSS T5 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E trimunit units=32
.ends trimdac
