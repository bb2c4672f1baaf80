* bootswitch: constant-VGS bootstrapped input switch
* NMOS on a boosted node sit in an isolated p-well tied to the capacitor bottom plate (bulk on bot).

.subckt bootswitch VDD VSS IN OUT PH PHB
* main switch: Ron near 100 ohm at ss_cold, small beside the 1 kohm source
XMS OUT gate IN bot sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bootstrap capacitor, about 0.39 pF, near 8 times the load on the gate node
XCB top bot cap_cmim w=16u l=16u

* recharge to VDD while PH is low
XMC top gate VDD top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB bot PHB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate pull-down through two cascodes. The upper one takes its gate from the boosted top
* plate, so while tracking its source sits a threshold below the boost, and the VDD-gated
* one below it takes the rest of the drop
XMK gate top mid bot sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2 mid VDD low bot sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD low PHB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tracking: top drives the gate, the input drives the bottom plate
XMT gate pg top top sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI IN gate bot bot sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate of XMT: held at VDD while off, pulled to bot when PH rises, then kept there by the boosted gate
XMP pg PH VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN pg PH bot VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG pg gate bot bot sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootswitch
