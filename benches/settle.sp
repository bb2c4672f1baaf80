settle of the first integrator over a -3 dBFS loop sequence
* The input and decisions come from the ideal loop (scripts/settle_sequence.py).
* The resonator stays off (RES_EN low), so each update of v1 depends on the
* input and the decision alone. model.settle fits it and reads the residual.
* trtol is held at 3, as in the convert deck, because with the default of 7 the ff_hot
* run stopped on timestep too small at node ibias, about 3 ns after a rising clock edge.
.option warn=1 reltol=1e-3 trtol=3
.include $ROOT/cells/modulator.sp
.include $ROOT/benches/settle_stimulus.inc

.param tclk=78.125n
.param tramp=100n

* supply, bias current with its pad capacitance, and clock, which starts once the supply is up
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vclock clk_s 0 pulse(0 {vdd} {settle_start} 100p 100p 38.9625n {tclk})
rclock clk_s clk 50

* references, 10 ohm per line and 10 nF across them off chip
vrp vrefp_s 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn_s 0 pwl(0 0 {tramp} {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n

* input through 1 kohm per side, decisions through the latch output resistance
rinp inp_s inp 1k
rinn inn_s inn 1k
rq q_s q 500
rqb qb_s qb 500

* trim at mid code, resonator off
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vres res_en 0 0

* blocks as cells/modulator.sp wires them, with decisions from the sequence
xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xclk vdd 0 clk q qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
xswp vdd 0 inp bp ph1 ph1b bootswitch
xswn vdd 0 inn bn ph1 ph1b bootswitch
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd integ1
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb integ2
xtrim vdd 0 t0 t1 t2 t3 t4 t5 vrefp vrefn vcmi sump sumn
+ ph1 ph1b ph1e ph2 ph2b ph2e trimdac

* wire loads from cells/modulator.sp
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
xw_bp bp 0 cparasitic c=5f
xw_bn bn 0 cparasitic c=5f
xw_sump sump 0 cparasitic c=4f
xw_sumn sumn 0 cparasitic c=4f
xw_v1p v1p 0 cparasitic c=6f
xw_v1n v1n 0 cparasitic c=6f
xw_v2p v2p 0 cparasitic c=8f
xw_v2n v2n 0 cparasitic c=8f
xw_vcm vcm 0 cparasitic c=15f
xw_vcmi vcmi 0 cparasitic c=15f
xw_vbp vbp 0 cparasitic c=10f
xw_vbpc vbpc 0 cparasitic c=10f
xw_vbnc vbnc 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=10f
xw_inp inp 0 cparasitic c=5f
xw_inn inn 0 cparasitic c=5f
xw_vrefp vrefp 0 cparasitic c=20f
xw_vrefn vrefn 0 cparasitic c=20f
xw_ibias ibias 0 cparasitic c=5f
xw_clk clk 0 cparasitic c=5f

.control
set num_threads=1
save clk q inp_s inn_s v1p v1n sump sumn v2p v2n
* two clock periods to start, 132 cycles and one to close the last update
tran 0.5n 10.55u uic
let vin = v(inp_s) - v(inn_s)
let v1 = v(v1p) - v(v1n)
let vsum = v(sump) - v(sumn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk q vin v1 vsum

let v1_peak = vecmax(abs(v1))
let v2_peak = vecmax(abs(v(v2p) - v(v2n)))
echo "v1_peak_v = $&v1_peak"
echo "v2_peak_v = $&v2_peak"
quit
.endc
.end
