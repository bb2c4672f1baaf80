* trimdac: 6-bit offset-binary trim at the first summing node
*
* Two lines, LA and LB, swing between the references in antiphase every cycle.
* Each bit ties its units' bottom plates to one of them and only changes at a
* trim update, so the per-bit switches are static. A unit on LA on the P side sees
* VREFP in phase 1 and VREFN in phase 2 and adds Cu*Vref/Cs1 of positive input
* offset; the N side takes the other line. All top plates of a side are one node.

.subckt trimbit VDD VSS B LA LB BOTP BOTN
* bit inverter, minimum size
XMIP BB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN BB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* static line select, 1u/2u so the largest group settles in well under 1 ns
XPAN BOTP B LA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAP BOTP BB LA VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBN BOTP BB LB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBP BOTP B LB VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNAN BOTN BB LA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAP BOTN B LA VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBN BOTN B LB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBP BOTN BB LB VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends trimbit

.subckt trimdac VDD VSS T0 T1 T2 T3 T4 T5 VREFP VREFN VCMI SUMP SUMN PH1 PH1B PH1E PH2 PH2B PH2E
* line drivers, LA = VREFP in phase 1 and VREFN in phase 2, LB the other way
* 4u/8u: each line carries up to 63 units (200 fF) plus the select junctions
XLA1N LA PH1 VREFP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLA1P LA PH1B VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLA2N LA PH2 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLA2P LA PH2B VREFN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLB1N LB PH1 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB1P LB PH1B VREFN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLB2N LB PH2 VREFP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB2P LB PH2B VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* shared top plates, near vcmi so NMOS alone
* 1u: the whole side is 200 fF, a 0.3 ns time constant
XTP1 TOPP PH1E VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTP2 TOPP PH2E SUMP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN1 TOPN PH1E VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN2 TOPN PH2E SUMN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit selects
X0 VDD VSS T0 LA LB BP0 BN0 trimbit
X1 VDD VSS T1 LA LB BP1 BN1 trimbit
X2 VDD VSS T2 LA LB BP2 BN2 trimbit
X3 VDD VSS T3 LA LB BP3 BN3 trimbit
X4 VDD VSS T4 LA LB BP4 BN4 trimbit
X5 VDD VSS T5 LA LB BP5 BN5 trimbit

* Unit groups, 1.4 um squares of 3.16 fF with their perimeter term. Every unit is its
* own instance because the kit draws cmim mismatch once per instance.

* bit 0, 1 unit per side
XCP0_0 TOPP BP0 cap_cmim w=1.4u l=1.4u
XCN0_0 TOPN BN0 cap_cmim w=1.4u l=1.4u

* bit 1, 2 units per side
XCP1_0 TOPP BP1 cap_cmim w=1.4u l=1.4u
XCP1_1 TOPP BP1 cap_cmim w=1.4u l=1.4u
XCN1_0 TOPN BN1 cap_cmim w=1.4u l=1.4u
XCN1_1 TOPN BN1 cap_cmim w=1.4u l=1.4u

* bit 2, 4 units per side
XCP2_0 TOPP BP2 cap_cmim w=1.4u l=1.4u
XCP2_1 TOPP BP2 cap_cmim w=1.4u l=1.4u
XCP2_2 TOPP BP2 cap_cmim w=1.4u l=1.4u
XCP2_3 TOPP BP2 cap_cmim w=1.4u l=1.4u
XCN2_0 TOPN BN2 cap_cmim w=1.4u l=1.4u
XCN2_1 TOPN BN2 cap_cmim w=1.4u l=1.4u
XCN2_2 TOPN BN2 cap_cmim w=1.4u l=1.4u
XCN2_3 TOPN BN2 cap_cmim w=1.4u l=1.4u

* bit 3, 8 units per side
XCP3_0 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_1 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_2 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_3 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_4 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_5 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_6 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCP3_7 TOPP BP3 cap_cmim w=1.4u l=1.4u
XCN3_0 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_1 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_2 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_3 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_4 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_5 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_6 TOPN BN3 cap_cmim w=1.4u l=1.4u
XCN3_7 TOPN BN3 cap_cmim w=1.4u l=1.4u

* bit 4, 16 units per side
XCP4_0 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_1 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_2 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_3 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_4 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_5 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_6 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_7 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_8 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_9 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_10 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_11 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_12 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_13 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_14 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCP4_15 TOPP BP4 cap_cmim w=1.4u l=1.4u
XCN4_0 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_1 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_2 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_3 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_4 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_5 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_6 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_7 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_8 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_9 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_10 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_11 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_12 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_13 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_14 TOPN BN4 cap_cmim w=1.4u l=1.4u
XCN4_15 TOPN BN4 cap_cmim w=1.4u l=1.4u

* bit 5, 32 units per side
XCP5_0 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_1 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_2 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_3 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_4 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_5 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_6 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_7 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_8 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_9 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_10 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_11 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_12 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_13 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_14 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_15 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_16 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_17 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_18 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_19 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_20 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_21 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_22 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_23 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_24 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_25 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_26 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_27 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_28 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_29 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_30 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCP5_31 TOPP BP5 cap_cmim w=1.4u l=1.4u
XCN5_0 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_1 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_2 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_3 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_4 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_5 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_6 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_7 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_8 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_9 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_10 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_11 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_12 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_13 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_14 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_15 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_16 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_17 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_18 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_19 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_20 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_21 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_22 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_23 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_24 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_25 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_26 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_27 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_28 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_29 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_30 TOPN BN5 cap_cmim w=1.4u l=1.4u
XCN5_31 TOPN BN5 cap_cmim w=1.4u l=1.4u
.ends trimdac
