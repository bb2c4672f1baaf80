settle of the first integrator in the closed loop over a -3 dBFS tone
* The whole modulator runs with its comparator deciding, the trim at mid code and
* the resonator off (RES_EN low), so each update of v1 depends on the input and the
* decision alone. The staircase tone comes from scripts/settle_sequence.py. v1 is
* read where phase 1e falls, the instant the second integrator takes its sample.
* model.settle fits the update and reads the residual and the sampling error.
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

* input through 1 kohm per side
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

xmod vdd 0 inp inn vrefp vrefn ibias clk t0 t1 t2 t3 t4 t5 res_en bit modulator

.control
set num_threads=1
save clk bit inp_s inn_s xmod.ph1e xmod.v1p xmod.v1n xmod.sump xmod.sumn xmod.v2p xmod.v2n
+ xmod.xint2.bsp xmod.xint2.bsn
* two clock periods to start, 132 cycles and one to close the last update
tran 0.5n 10.55u uic
let ph1e = v(xmod.ph1e)
let vin = v(inp_s) - v(inn_s)
let v1 = v(xmod.v1p) - v(xmod.v1n)
let vs2 = v(xmod.xint2.bsp) - v(xmod.xint2.bsn)
let vsum = v(xmod.sump) - v(xmod.sumn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk ph1e bit vin v1 vs2 vsum

let v1_peak = vecmax(abs(v1))
let v2_peak = vecmax(abs(v(xmod.v2p) - v(xmod.v2n)))
echo "v1_peak_v = $&v1_peak"
echo "v2_peak_v = $&v2_peak"
quit
.endc
.end
