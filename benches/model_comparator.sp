Yards model block: comparator offset and hysteresis from a slow ramp up and down
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option warn=1

* The input is held low for a few cycles, ramps up one step a cycle, is held high and
* ramps down again, so the up ramp finds the threshold after low decisions and the down
* ramp the one after high decisions, each within a step. model/blocks.py runs the deck
* with these coarse ramps, then with fine ones around the two thresholds found.
.param tclk=78.125n
.param tramp=100n
.param tfirst=156.25n
.param force=64m
.param up_from=-48m
.param down_from=48m
.param ramp_step=1m
.param ramp_cycles=97
.param hold_cycles=3

* ramp schedule, in cycles from the first sampling instant
.param up_end={hold_cycles + ramp_cycles - 1}
.param down_start={up_end + 1 + hold_cycles}
.param down_end={down_start + ramp_cycles - 1}
.param tsample={tfirst - 19.05n}
.csparam tstop={tfirst + (down_end + 2)*tclk}
.csparam tclock=tclk

vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* A pulse stands in for the clock generator's CK, which rises with the early phase 1,
* to keep the deck short. With the clock generator a first version of this deck ran
* at 1.7 s a cycle (at a 0.2 ns time step), and this one at 0.06 s.
vck ck 0 pulse(0 {vdd} {tfirst} 100p 100p 38.9625n {tclk})
xcmp vdd 0 inp inn ck bit qb comparator

* The ramp is sampled by an ideal switch 19 ns before each rising clock edge, in phase 2
* and while the comparator is in reset, so each decision sees one settled level.
vramp ramp 0 pwl(0 {-force} {tsample + (hold_cycles - 1)*tclk} {-force}
+ {tsample + hold_cycles*tclk} {up_from}
+ {tsample + up_end*tclk} {up_from + (ramp_cycles - 1)*ramp_step}
+ {tsample + (up_end + 1)*tclk} {force}
+ {tsample + (down_start - 1)*tclk} {force}
+ {tsample + down_start*tclk} {down_from}
+ {tsample + down_end*tclk} {down_from - (ramp_cycles - 1)*ramp_step})
vhold hold 0 pulse(0 1 {tsample - 2n} 0.1n 0.1n 1.8n {tclk})
shold ramp held hold 0 ideal
chold held 0 1p
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12
vcmsource cm 0 {vcm}
einp inp cm held 0 0.5
einn inn cm held 0 -0.5

* wire loads as in the modulator
xw_ck ck 0 cparasitic c=8f
xw_q bit 0 cparasitic c=8f
xw_qb qb 0 cparasitic c=8f
xw_v2p inp 0 cparasitic c=8f
xw_v2n inn 0 cparasitic c=8f

.control
set num_threads=1
save ck bit held
tran 1n $&tstop uic
set wr_singlescale
set wr_vecnames
wrdata comparator.dat ck bit held
echo "period_s = $&tclock"
quit
.endc
.end
