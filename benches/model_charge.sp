Yards model block: charge transfer of both integrators, the trim steps, offset and resonator
* The trimdac bench's circuit and stimulus, so a1, the trim steps and the pre-trim
* offset come from the same cycles as there. Four more cycles follow at code 63 with
* the resonator switched in and v2 driven to +d, -d, -d, +d, which gives g as the
* change of v1 per volt of v2 in this deck's own Cg and Ci1. The second integrator
* runs beside them on the same phases with its own v1 and decision sources. After the
* common mode settles, four cycles with no decision take its v1 to +u, -u, -u, +u
* (a2), and four with v1 at zero take its decision to +1, -1, -1, +1 (a2 b2). Each
* order cancels a linear drift. Both OTA gains come from the summing nodes at the
* end of phase 1. model/blocks.py does every read but the trim steps from the table.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/trimdac_body.inc
.include $ROOT/benches/trimdac_stimulus.inc

* cycle n starts at the rising edge 156.25 ns + n tclk; the trim sequence ends in cycle 53
.param tfirst=156.25n
.param tres={tfirst + 54*tclk + 10n}
.param tv2a={tfirst + 54*tclk - 20n}
.param tv2b={tfirst + 55*tclk - 20n}
.param tv2c={tfirst + 57*tclk - 20n}
.param tv2d={tfirst + 58*tclk - 20n}
.csparam tcharge={tfirst + 59*tclk}

* resonator enable, set in phase 1 of cycle 54 as the logic sets it
vres res_en 0 pwl(0 0 {tres} 0 {tres+0.1n} {vdd})

* v2 through the body's 100 ohm resistors, 1 mA for 0.2 V differential, changed in
* phase 2 while Cg sits on vcm
iv2 v2n v2p pwl(0 0 {tv2a} 0 {tv2a+1n} 1m {tv2b} 1m {tv2b+1n} -1m {tv2c} -1m {tv2c+1n} 1m
+ {tv2d} 1m {tv2d+1n} 0)

* second integrator on nets of its own (w1 in, w2 out), the comparator as its load
.param u=0.2
.param first_a2=16
.param first_b2=20
xint2 vdd 0 w1p w1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn w2p w2n w2p w2n
+ ph1 ph1b ph1e ph2 ph2b ph2e zp zpb zn znb integ2
xcmp vdd 0 w2p w2n ck cmp_q cmp_qb comparator
xw_w1p w1p 0 cparasitic c=6f
xw_w1n w1n 0 cparasitic c=6f
xw_w2p w2p 0 cparasitic c=8f
xw_w2n w2n 0 cparasitic c=8f

* its v1 about vcm, changed 20 ns before the rising edge while Cs2 sits on vcm
vw1cm w1cm 0 {vcm}
vw1 w1d 0 pwl(0 0
+ {tfirst + first_a2*tclk - 20n} 0 {tfirst + first_a2*tclk - 19n} {u}
+ {tfirst + (first_a2 + 1)*tclk - 20n} {u} {tfirst + (first_a2 + 1)*tclk - 19n} {-u}
+ {tfirst + (first_a2 + 3)*tclk - 20n} {-u} {tfirst + (first_a2 + 3)*tclk - 19n} {u}
+ {tfirst + (first_a2 + 4)*tclk - 20n} {u} {tfirst + (first_a2 + 4)*tclk - 19n} 0)
ew1p w1p w1cm w1d 0 0.5
ew1n w1n w1cm w1d 0 -0.5

* Its DAC selects are phase 2 gated by its own decision, as the clock generator gates
* them, since the body holds the first integrator's decision inputs low. The decision
* changes 5 ns after the rising edge, where the comparator's would.
vzq zq 0 pwl(0 0
+ {tfirst + first_b2*tclk + 5n} 0 {tfirst + first_b2*tclk + 5.1n} 1
+ {tfirst + (first_b2 + 1)*tclk + 5n} 1 {tfirst + (first_b2 + 1)*tclk + 5.1n} 0
+ {tfirst + (first_b2 + 3)*tclk + 5n} 0 {tfirst + (first_b2 + 3)*tclk + 5.1n} 1
+ {tfirst + (first_b2 + 4)*tclk + 5n} 1 {tfirst + (first_b2 + 4)*tclk + 5.1n} 0)
vzqb zqb 0 pwl(0 0
+ {tfirst + (first_b2 + 1)*tclk + 5n} 0 {tfirst + (first_b2 + 1)*tclk + 5.1n} 1
+ {tfirst + (first_b2 + 3)*tclk + 5n} 1 {tfirst + (first_b2 + 3)*tclk + 5.1n} 0)
bzp zp 0 v=v(ph2)*v(zq)
bzpb zpb 0 v=v(vdd)-v(zp)
bzn zn 0 v=v(ph2)*v(zqb)
bznb znb 0 v=v(vdd)-v(zn)

.control
set num_threads=1
save clk v1p v1n v2p v2n sump sumn inp_s inn_s i(vinp) vrefp vrefn zq zqb w1p w1n w2p w2n xint2.sump xint2.sumn
tran 1n $&tcharge uic
let vd = v(v1p) - v(v1n)
.include $ROOT/benches/trimdac_reads.inc

let vsum = v(sump) - v(sumn)
let v2d = v(v2p) - v(v2n)
let iin = i(vinp)
let vin = v(inp_s) - v(inn_s)
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
let wsum = v(xint2.sump) - v(xint2.sumn)
let wy = v(zq) - v(zqb)
let vref = v(vrefp) - v(vrefn)
set wr_singlescale
set wr_vecnames
wrdata charge.dat clk vin vd vsum v2d iin w1 w2 wsum wy vref

echo "ratio = $&ratio"
echo "lsb0_mv = $&lsb0"
echo "lsb1_mv = $&lsb1"
echo "lsb2_mv = $&lsb2"
echo "lsb3_mv = $&lsb3"
echo "lsb4_mv = $&lsb4"
echo "lsb5_mv = $&lsb5"
echo "code0_step_v = $&e0_0"
echo "code63_step_v = $&e63_0"
echo "stimulus_end_s = $&tstop"
quit
.endc
.end
