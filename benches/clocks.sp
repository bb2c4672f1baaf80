* clocks: clock generator driving the modulator's switches, comparator at 1 mV
.option warn=1

* The supply ramps from zero because the operating point of the cross-coupled phase loop
* at full supply diverges in Newton at ss_cold.
Vdd vdd 0 PWL(0 0 5n {vdd})
Vddg vddg 0 PWL(0 0 5n {vdd})
Vddc vddc 0 PWL(0 0 5n {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 10n 0.1n 0.1n 38.9625n 78.125n)
Rclk clk_s clk 50
Vres res_en 0 PWL(0 0 5n {vdd})

xcg vddg 0 clk q qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen

* Phase loads: the blocks each line drives, wired as in the modulator. The loop runs
* on its own decisions from the comparator below, with the input at vcm through 1 kohm.
vrp vrefp_s 0 PWL(0 0 5n {vcm+vref/2})
vrn vrefn_s 0 PWL(0 0 5n {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n
ibias vdd ibias PWL(0 0 5n 10u)
cpad ibias 0 1p
vin in_s 0 PWL(0 0 5n {vcm})
rmp in_s inp_m 1k
rmn in_s inn_m 1k
xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xswp vdd 0 inp_m bp ph1 ph1b bootswitch
xswn vdd 0 inn_m bn ph1 ph1b bootswitch
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd bgp bgn bgp bgn integ1
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb integ2
vtrim tmid 0 PWL(0 0 5n {vdd})
xtrim vdd 0 0 0 0 0 0 tmid vrefp vrefn vcmi sump sumn
+ ph1 ph1b ph1e ph2 ph2b ph2e trimdac

* wire loads as in the modulator
xw_ph1 ph1 0 cparasitic c=30f
xw_ph1b ph1b 0 cparasitic c=30f
xw_ph1e ph1e 0 cparasitic c=30f
xw_ph2 ph2 0 cparasitic c=30f
xw_ph2b ph2b 0 cparasitic c=30f
xw_ph2e ph2e 0 cparasitic c=30f
xw_yp yp 0 cparasitic c=15f
xw_ypb ypb 0 cparasitic c=15f
xw_yn yn 0 cparasitic c=15f
xw_ynb ynb 0 cparasitic c=15f
xw_gd gd 0 cparasitic c=10f
xw_ck ck 0 cparasitic c=8f
xw_q q 0 cparasitic c=8f
xw_qb qb 0 cparasitic c=8f
xw_sump sump 0 cparasitic c=4f
xw_sumn sumn 0 cparasitic c=4f
xw_v1p v1p 0 cparasitic c=6f
xw_v1n v1n 0 cparasitic c=6f
xw_v2p v2p 0 cparasitic c=8f
xw_v2n v2n 0 cparasitic c=8f

* second integrator output seen through its output resistance, 1 mV alternating each cycle
Vinp sp 0 PULSE(0.5505 0.5495 68.5n 0.1n 0.1n 78.025n 156.25n)
Vinn sn 0 PULSE(0.5495 0.5505 68.5n 0.1n 0.1n 78.025n 156.25n)
Rinp sp inp 1k
Rinn sn inn 1k
xcinp inp 0 cap_cmim w=14u l=14u
xcinn inn 0 cap_cmim w=14u l=14u
xcmp vddc 0 inp inn ck q qb comparator

.tran 0.1n 330n

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(ph2) v(ph1e) v(ph2e) v(yp) v(ck) v(q) i(vddc) i(vddg)
run
let vh = vecmax(v(vdd))/2
let vlo = vecmax(v(vdd))*0.1
let vhi = vecmax(v(vdd))*0.9

* phase edges from the second full cycle on
meas tran t2f when v(ph2)=$&vh fall=1 td=160n
meas tran t1r when v(ph1)=$&vh rise=1 td=160n
meas tran t1f when v(ph1)=$&vh fall=1 td=160n
meas tran t2r when v(ph2)=$&vh rise=1 td=160n
meas tran t1ef when v(ph1e)=$&vh fall=1 td=160n
meas tran t1er when v(ph1e)=$&vh rise=1 td=160n
meas tran t2ef when v(ph2e)=$&vh fall=1 td=160n
meas tran t2er when v(ph2e)=$&vh rise=1 td=160n

* 10 to 90 percent edges
meas tran e1r trig v(ph1) val=$&vlo rise=1 td=160n targ v(ph1) val=$&vhi rise=1 td=160n
meas tran e1f trig v(ph1) val=$&vhi fall=1 td=160n targ v(ph1) val=$&vlo fall=1 td=160n
meas tran e2r trig v(ph2) val=$&vlo rise=1 td=160n targ v(ph2) val=$&vhi rise=1 td=160n
meas tran e2f trig v(ph2) val=$&vhi fall=1 td=160n targ v(ph2) val=$&vlo fall=1 td=160n
meas tran eyr trig v(yp) val=$&vlo rise=1 td=160n targ v(yp) val=$&vhi rise=1 td=160n

* comparator: Q rises after the clock edge at 166 ns and falls after the one at 244 ns
meas tran tclka when v(clk)=$&vh rise=1 td=160n
meas tran tcka when v(ck)=$&vh rise=1 td=160n
meas tran tqa when v(q)=$&vh rise=1 td=160n
meas tran tclkb when v(clk)=$&vh rise=1 td=240n
meas tran tckb when v(ck)=$&vh rise=1 td=240n
meas tran tqb when v(q)=$&vh fall=1 td=240n
meas tran icmp avg i(vddc) from=166.25n to=322.5n
meas tran icg avg i(vddg) from=166.25n to=322.5n

let g1 = t1r - t2f
let g2 = t2r - t1f
let l1 = t1f - t1ef
let l2 = t2f - t2ef
let r1 = t1er - t1r
let r2 = t2er - t2r
let d1 = tqa - tcka
let d2 = tqb - tckb
let h1 = tqa - tclka
let h2 = tqb - tclkb
compose gap values $&g1 $&g2
compose lead values $&l1 $&l2
compose lag values $&r1 $&r2
compose edge values $&e1r $&e1f $&e2r $&e2f $&eyr
compose delay values $&d1 $&d2
compose hold values $&h1 $&h2
let nonoverlap_ns = 1e9*vecmin(gap)
let early_ns = 1e9*vecmin(lead)
let early_rise_lag_ns = 1e9*vecmin(lag)
let edge_ns = 1e9*vecmax(edge)
let comp_delay_ns = 1e9*vecmax(delay)
let hold_ns = 1e9*vecmin(hold)
let comp_ua = -1e6*icmp
let clockgen_ua = -1e6*icg
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "early_rise_lag_ns = $&early_rise_lag_ns"
echo "edge_ns = $&edge_ns"
echo "comp_delay_ns = $&comp_delay_ns"
echo "hold_ns = $&hold_ns"
echo "comp_ua = $&comp_ua"
echo "clockgen_ua = $&clockgen_ua"
quit
.endc
.end
