Yards model block: first integrator driven through the step grid
* The modulator's blocks as cells/modulator.sp wires them, with the first integrator's
* decision driven into the clock generator from the grid instead of the comparator.
* The input comes through 1 kohm per side and the bootstrapped switches, the trim sits
* at code 32 and the resonator is off. After a warm-up for the common mode, every cycle
* is a step of the grid (scripts/grid_sequence.py). model/blocks.py reads v1 and the
* Cs2 bottom plates where phase 1e falls, as the settle bench does.
* The references come straight from their sources, because the model adds the droop
* of the 10 ohm lines itself. The grid's decisions would walk v2 far beyond its swing,
* so the second integrator takes its feedback from the comparator's own decisions,
* gated by phase 2 as the clock generator gates them, which keeps v2 within about
* 0.2 V. trtol is 3 as in the settle deck.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_grid_stimulus.inc
.option warn=1 reltol=1e-3 trtol=3

.param tramp=100n

* supply, bias current with its pad capacitance, and clock, which starts once the supply is up
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vclock clk_s 0 pulse(0 {vdd} {grid_first} 100p 100p 38.9625n {grid_period})
rclock clk_s clk 50

* references
vrp vrefp 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn 0 pwl(0 0 {tramp} {vcm-vref/2})

* input about vcm through 1 kohm per side
vgcm gcm 0 {vcm}
egp inp_s gcm gx 0 0.5
egn inn_s gcm gx 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* trim at mid code, resonator off
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vres res_en 0 0

xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xclk vdd 0 clk q qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
xswp vdd 0 inp bp ph1 ph1b bootswitch
xswn vdd 0 inn bn ph1 ph1b bootswitch
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd bg1p bg1n bg1p bg1n integ1
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e zp zpb zn znb integ2
xcmp vdd 0 v2p v2n ck cmp_q cmp_qb comparator
xw_cmp_q cmp_q 0 cparasitic c=8f
xw_cmp_qb cmp_qb 0 cparasitic c=8f
xtrim vdd 0 t0 t1 t2 t3 t4 t5 vrefp vrefn vcmi sump sumn
+ ph1 ph1b ph1e ph2 ph2b ph2e trimdac

* The second integrator's DAC selects. The comparator's outputs change only at the
* start of phase 1, while phase 2 is low.
bzp zp 0 v=v(ph2)*v(cmp_q)/v(vdd)
bzpb zpb 0 v=v(vdd)-v(zp)
bzn zn 0 v=v(ph2)*v(cmp_qb)/v(vdd)
bznb znb 0 v=v(vdd)-v(zn)

* wire loads as in cells/modulator.sp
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
xw_t0 t0 0 cparasitic c=5f
xw_t1 t1 0 cparasitic c=5f
xw_t2 t2 0 cparasitic c=5f
xw_t3 t3 0 cparasitic c=5f
xw_t4 t4 0 cparasitic c=5f
xw_t5 t5 0 cparasitic c=5f
xw_res res_en 0 cparasitic c=5f

.control
set num_threads=1
save clk q qb gx ph1e v1p v1n v2p v2n xint2.bsp xint2.bsn
tran 0.5n $&grid_tstop uic
let ph1e = v(ph1e)
let vin = v(gx)
let y = v(q) - v(qb)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let vs2 = v(xint2.bsp) - v(xint2.bsn)
set wr_singlescale
set wr_vecnames
wrdata grid.dat clk ph1e y vin v1 v2 vs2
echo "grid_cycles = $&grid_cycles"
echo "grid_warmup = $&grid_warmup"
quit
.endc
.end
