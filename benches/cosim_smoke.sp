Yards calibration logic in co-simulation, smoke test
.option warn=1

* Outside world
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0 100p 100p 38.9625n 78.125n)
vreset rst_n 0 pwl(0 0 300n 0 300.1n {vdd})
vwin1 win1 0 0
vwin0 win0 0 0

* BIT pattern
* Three ones in four cycles until 5.35 us, then zeros, so bits 5 and 4 are
* cleared and bits 3 to 0 are kept (code 001111). The series step pulls the
* pattern below ground, which the bridge reads as 0.
vpattern bit step pulse(0 {vdd} 20n 100p 100p 234.275n 312.5n)
vstep step 0 pwl(0 0 5350n 0 5350.1n {-vdd})

* Logic
abridge_in [rst_n win1 win0 bit clk] [d_rst_n d_win1 d_win0 d_bit d_clk] to_logic
acal [d_rst_n d_win1 d_win0 d_bit d_clk] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] yards_cal
abridge_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] [t5 t4 t3 t2 t1 t0 res_en bs cal_done] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model yards_cal d_cosim simulation="$ROOT/build/cosim/yards_cal_cosim.so" delay=100p
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
save clk bit cal_done res_en t5 t4 t3 t2 t1 t0 vdd
tran 1n 10.5u

meas tran supply find v(vdd) at=10.45u
meas tran done_time when v(cal_done)=0.5 rise=1
meas tran cal_done_end find v(cal_done) at=10.45u
meas tran res_en_end find v(res_en) at=10.45u
meas tran t5_end find v(t5) at=10.45u
meas tran t4_end find v(t4) at=10.45u
meas tran t3_end find v(t3) at=10.45u
meas tran t2_end find v(t2) at=10.45u
meas tran t1_end find v(t1) at=10.45u
meas tran t0_end find v(t0) at=10.45u
meas tran t5_settle find v(t5) at=2u

let half = supply/2
let code = 32*(t5_end gt half) + 16*(t4_end gt half) + 8*(t3_end gt half) + 4*(t2_end gt half) + 2*(t1_end gt half) + (t0_end gt half)
* Release is seen at the rising edge at 312.5 ns, and 32 + 6*16 cycles follow.
let cycles = (done_time - 312.5n)/78.125n
let done = cal_done_end gt half
let enabled = res_en_end gt half
let settle_msb = t5_settle gt half
echo "smoke_trim_code = $&code"
echo "smoke_cal_done = $&done"
echo "smoke_cal_done_cycles = $&cycles"
echo "smoke_res_en = $&enabled"
echo "smoke_settle_msb = $&settle_msb"
quit
.endc
.end
