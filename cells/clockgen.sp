* clockgen: non-overlapping phases, early phases, DAC selects and comparator clock

* Gates. Junction areas count the diffusion strips of ng fingers, each 0.34u long.
.subckt clockgen_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng={ng}
+ as={(floor(ng/2)+1)*wn/ng*0.34u} ad={floor((ng+1)/2)*wn/ng*0.34u}
+ ps={2*(floor(ng/2)+1)*(wn/ng+0.34u)} pd={2*floor((ng+1)/2)*(wn/ng+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng={ng}
+ as={(floor(ng/2)+1)*wp/ng*0.34u} ad={floor((ng+1)/2)*wp/ng*0.34u}
+ ps={2*(floor(ng/2)+1)*(wp/ng+0.34u)} pd={2*floor((ng+1)/2)*(wp/ng+0.34u)}
.ends clockgen_inv

.subckt clockgen_nand2 A B Y VDD VSS wn=1u wp=1u
XMNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_nand2

.subckt clockgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_nor2

* Delay stage, 0.8u long and minimum wide, about 0.3 ns at tt
.subckt clockgen_slow A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clockgen_slow

* One phase: main output with complement, and the early output. EARLY is the raw phase after the
* non-overlap gate, the main phase is EARLY OR (EARLY delayed), so it rises with EARLY and falls later.
.subckt clockgen_phase RAW VDD VSS PH PHB PHE MAINP EARLYP FB
* small, the gate output only drives this buffer
XIA RAW ra VDD VSS clockgen_inv wn=0.5u wp=1u
XIB ra early VDD VSS clockgen_inv wn=1.5u wp=3u

* early fall lead, four delay stages for about 1.3 ns at tt
XD1 early d1 VDD VSS clockgen_slow
XD2 d1 d2 VDD VSS clockgen_slow
XD3 d2 d3 VDD VSS clockgen_slow
XD4 d3 late VDD VSS clockgen_slow

* main path. Drivers take about 1 pF each, and their PMOS is split into 5u fingers
* because one wide finger stops gaining current above about 10u in the model.
XOR early late mainb VDD VSS clockgen_nor2 wn=1u wp=4u
* 4u/8u taper by about 4 into the drivers
XM1 mainb MAINP VDD VSS clockgen_inv wn=4u wp=8u
XM2 MAINP mainn VDD VSS clockgen_inv wn=4u wp=8u
XDRVM mainn PH VDD VSS clockgen_inv wn=12u wp=40u ng=8
XDRVMB MAINP PHB VDD VSS clockgen_inv wn=12u wp=40u ng=8

* early path, same depth as the main path
XE1 early e1 VDD VSS clockgen_inv wn=1u wp=2u
XE2 e1 EARLYP VDD VSS clockgen_inv wn=4u wp=8u
XE3 EARLYP e3 VDD VSS clockgen_inv wn=4u wp=8u
XDRVE e3 PHE VDD VSS clockgen_inv wn=12u wp=40u ng=8

* non-overlap feedback, sensed at the driven line, four delay stages for about 1.9 ns at tt
XF1 PH f1 VDD VSS clockgen_inv wn=0.5u wp=1u
XF2 f1 f2 VDD VSS clockgen_slow
XF3 f2 f3 VDD VSS clockgen_slow
XF4 f3 f4 VDD VSS clockgen_slow
XF5 f4 f5 VDD VSS clockgen_slow
XF6 f5 FB VDD VSS clockgen_inv wn=0.5u wp=1u
.ends clockgen_phase

* Gated select with complement, 3u/6u drivers for 0.2 pF lines
.subckt clockgen_select EN A Y YB VDD VSS
XN EN A yn VDD VSS clockgen_nand2 wn=2u wp=2u
XI yn yp VDD VSS clockgen_inv wn=1u wp=2u
XDRV yn Y VDD VSS clockgen_inv wn=3u wp=6u
XDRVB yp YB VDD VSS clockgen_inv wn=3u wp=6u
.ends clockgen_select

* Gated phase without complement, for the NMOS-only resonator switches
.subckt clockgen_gate EN A Y VDD VSS
XN EN A yn VDD VSS clockgen_nand2 wn=2u wp=2u
XDRV yn Y VDD VSS clockgen_inv wn=3u wp=6u
.ends clockgen_gate

.subckt clockgen VDD VSS CLK Q QB RES_EN PH1 PH1B PH1E PH2 PH2B PH2E YP YPB YN YNB GD CK
* input buffer, minimum size
XCI CLK clkb VDD VSS clockgen_inv wn=0.5u wp=1u
XCD clkb clkd VDD VSS clockgen_inv wn=0.5u wp=1u

* cross-coupled non-overlap gates, light loads so minimum NMOS and 2u series PMOS
XN1 clkb fb2 raw1 VDD VSS clockgen_nor2 wn=0.5u wp=2u
XN2 clkd fb1 raw2 VDD VSS clockgen_nor2 wn=0.5u wp=2u

XP1 raw1 VDD VSS PH1 PH1B PH1E main1 early1 fb1 clockgen_phase
XP2 raw2 VDD VSS PH2 PH2B PH2E main2 early2 fb2 clockgen_phase

* DAC selects and resonator gate
XYP main2 Q YP YPB VDD VSS clockgen_select
XYN main2 QB YN YNB VDD VSS clockgen_select
XGD early2 RES_EN GD VDD VSS clockgen_gate

* comparator clock, rises with the early phase 1, sized for about 30 fF of tail and reset gates
XK1 early1 ckn VDD VSS clockgen_inv wn=1u wp=2u
XK2 ckn CK VDD VSS clockgen_inv wn=3u wp=6u
.ends clockgen
