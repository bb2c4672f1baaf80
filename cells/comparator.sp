* comparator: StrongARM latch with NAND set-reset output latch

.subckt comparator_nand2 A B Y VDD VSS
XMNA Y A mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB mid B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_nand2

.subckt comparator_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_inv

.subckt comparator VDD VSS INP INN CK Q QB
* tail
XMT tail CK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, drawn as two instances for mismatch; wide for subthreshold current at a 0.55 V common mode
XMIP dp INP tail VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIN dn INN tail VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative pair
XMNP outp outn dp VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNN outn outp dn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to VDD while CK is low
XMRP outp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN outn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDP dp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDN dn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Buffer both sides before the set-reset latch. A NAND input loads its node differently
* in each latch state, which gave the StrongARM a hysteresis well above 1 mV.
XBP1 outp bp1 VDD VSS comparator_inv
XBP2 bp1 setb VDD VSS comparator_inv
XBN1 outn bn1 VDD VSS comparator_inv
XBN2 bn1 resetb VDD VSS comparator_inv

* output latch: outp falls when INP is higher, which sets Q
XSQ setb QB Q VDD VSS comparator_nand2
XSQB resetb Q QB VDD VSS comparator_nand2
.ends comparator
