* bootswitch: input sampling switches in the running modulator, tracking and overload
* The blocks are wired as in cells/modulator.sp, so the switches see their own
* phase lines, Cs1 and its top-plate switches, and the clock generator sees all
* of its loads. The input sits at mid scale for 22 cycles, then at full-scale
* overload (0.9 V and 0.2 V) for 6 cycles.
.option warn=1 method=gear reltol=1e-4
* reltol stays at 1e-4. At 1e-3 the largest device voltage read up to 42 mV low,
* because the peaks fall between time points, and the run at ff_hot stopped on
* "timestep too small".

.param tclk=78.125n
.param tramp=100n
.param tclock={2*tclk}
.param toverload={tclock+22*tclk+40n}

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

* input through 1 kohm per side, mid scale and then overload
vinp inp_s 0 pwl(0 0 {tramp} 0.55 {toverload} 0.55 {toverload+1n} 0.9)
vinn inn_s 0 pwl(0 0 {tramp} 0.55 {toverload} 0.55 {toverload+1n} 0.2)
rinp inp_s inp 1k
rinn inn_s inn 1k

* trim at mid code, resonator off
vt5 t5 0 pwl(0 0 {tramp} {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vres res_en 0 0

* blocks as cells/modulator.sp wires them
xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xclk vdd 0 clk bit qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
xswp vdd 0 inp bp ph1 ph1b bootswitch
xswn vdd 0 inn bn ph1 ph1b bootswitch
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd bgp bgn bgp bgn integ1
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb integ2
xcmp vdd 0 v2p v2n ck bit qb comparator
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
xw_q bit 0 cparasitic c=8f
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
save xint1.tp xint1.tn vcmi vdd ph1 ph1b ph1e bit inp_s inn_s inp inn bp bn
foreach side p n
  save v(xsw{$side}.gate) v(xsw{$side}.top) v(xsw{$side}.bot) v(xsw{$side}.pg) v(xsw{$side}.mid) v(xsw{$side}.low)
end
tran 0.5n 2.35u uic
let vh = vecmax(v(vdd))/2

* Largest voltage across any two terminals of one device, over both sides and
* the whole run. The larger of a and b is written (a + b + |a - b|)/2.
let vmax_v = 0
foreach side p n
  let in = v(in{$side})
  let out = v(b{$side})
  let gate = v(xsw{$side}.gate)
  let top = v(xsw{$side}.top)
  let bot = v(xsw{$side}.bot)
  let pg = v(xsw{$side}.pg)
  let mid = v(xsw{$side}.mid)
  let low = v(xsw{$side}.low)
  let vdd = v(vdd)
  let ph = v(ph1)
  let phb = v(ph1b)
  foreach pair out-gate in-out out-bot in-gate bot-gate in-bot gate-top vdd-top vdd-gate phb-bot bot phb gate-mid top-mid vdd-mid vdd-bot bot-mid mid-low vdd-low bot-low phb-low low gate-pg pg-top ph-pg vdd-pg ph-vdd bot-pg pg ph-bot ph bot-top
    let d = vecmax(abs($pair))
    let vmax_v = (vmax_v + d + abs(vmax_v - d))/2
  end
end

* Tracking: the voltage held on Cs1 against the source less vcmi, 0.5 ns before
* the top plate starts to open, over the last four mid-scale cycles. The row takes
* the differential error. Each side also carries a common-mode error of up to
* 0.42 mV at the slow corners, because vcmi is still recovering from the kick of
* the top plates and from start-up, and the fully differential integrator rejects it.
let vopen = vecmax(v(vdd))*0.95
let errp = v(bp) - v(xint1.tp) - v(inp_s) + v(vcmi)
let errn = v(bn) - v(xint1.tn) - v(inn_s) + v(vcmi)
let track_err_mv = 0
let track_cm_mv = 0
let high = 0
let tfrom = 156.25e-9 + 18*78.125e-9
let tlast = tfrom + 4*78.125e-9
let tsample = 0
while tfrom < tlast
  let tprevious = tsample
  meas tran topen when v(ph1e)=$&vopen fall=1 td=$&tfrom
  let tsample = topen - 0.5e-9
  if tsample <= tprevious
    echo "error: no phase 1 edge after $&tfrom s"
    quit 1
  end
  meas tran ep find errp at=$&tsample
  meas tran en find errn at=$&tsample
  meas tran q find v(bit) at=$&tsample
  let e = 1000*abs(ep - en)
  let track_err_mv = (track_err_mv + e + abs(track_err_mv - e))/2
  let e = 1000*abs(ep + en)/2
  let track_cm_mv = (track_cm_mv + e + abs(track_cm_mv - e))/2
  if q > vh
    let high = high + 1
  end
  let tfrom = tfrom + 78.125e-9
end

* both references must have come before the tracking cycles
if high = 0
  echo "error: every tracking cycle followed the same decision"
  quit 1
end
if high = 4
  echo "error: every tracking cycle followed the same decision"
  quit 1
end

echo "vmax_v = $&vmax_v"
echo "track_err_mv = $&track_err_mv"
echo "track_cm_mv = $&track_cm_mv"
quit
.endc
.end
