* agree: the modulator on transistors at a fixed trim code, three DC levels in turn
*
* model.agree writes the top deck. It includes the corner's header, the cells and
* cells/modulator.sp, and sets the trim code, the three levels (level0 to level2, in
* volts differential) and the cycle counts before it includes this body.
*
* Level 0 is applied from power-up. Each later level starts a quarter period before
* its first rising edge, while phase 2 holds the input switches open, so the step
* reaches the loop in exactly that cycle. The comparator closes the loop on its own,
* with RES_EN high and no calibration logic. trtol is held at 3, as in the settle deck.
.option warn=1 reltol=1e-3 trtol=3

.param tclk=78.125n
.param tramp=100n
.param tclock={2*tclk}
.param cycles_per_level={settle_cycles+window}
.param tlevel1={tclock+(start_cycles+cycles_per_level)*tclk-tclk/4}
.param tlevel2={tclock+(start_cycles+2*cycles_per_level)*tclk-tclk/4}
.param tstop={tclock+(start_cycles+3*cycles_per_level)*tclk}

* supply, bias current with its pad capacitance, and clock, which starts once the supply is up
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vclock clk_s 0 pulse(0 {vdd} {tclock} 100p 100p 38.9625n {tclk})
rclock clk_s clk 50

* references, 10 ohm per line and 10 nF across them off chip
vrp vrefp_s 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn_s 0 pwl(0 0 {tramp} {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n

* input levels, 1 kohm per side
vinp inp_s 0 pwl(0 0 {tramp} {vcm+level0/2} {tlevel1} {vcm+level0/2} {tlevel1+1n} {vcm+level1/2}
+ {tlevel2} {vcm+level1/2} {tlevel2+1n} {vcm+level2/2})
vinn inn_s 0 pwl(0 0 {tramp} {vcm-level0/2} {tlevel1} {vcm-level0/2} {tlevel1+1n} {vcm-level1/2}
+ {tlevel2} {vcm-level1/2} {tlevel2+1n} {vcm-level2/2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* trim code bit by bit, resonator on
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vres res_en 0 {vdd}

xmod vdd 0 inp inn vrefp vrefn ibias clk t0 t1 t2 t3 t4 t5 res_en bit modulator

.tran 1n {tstop} uic

.control
set num_threads=1
save clk bit inp_s inn_s t5 t4 t3 t2 t1 t0
run
let vin = v(inp_s) - v(inn_s)
set wr_singlescale
set wr_vecnames
wrdata agree.dat clk bit vin t5 t4 t3 t2 t1 t0
quit
.endc
