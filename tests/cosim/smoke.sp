lodtrim_cal co-simulation smoke run

.param dvdd=1.2
.param offset_ua=1.2                  ; gives b_cal 36 and, with thr 8, code 44
.param offset_low_ua=-9.0             ; gives b_cal 27 in the low range and code 35

.include $ROOT/bench/lodtrim_cal_cosim.spice
.model lodtrim_cal_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lodtrim_cal.vvp"])

* SUPPLY AND CLOCK
vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse(0 {dvdd} 25n 200p 200p 24.8n 50n)
rclk clk_source clk 50                ; bench source impedance

* CONTROL
* rst_n falls at 5 ns because Icarus sees no edge at time zero. low_gain rises half
* a clock after an edge, once the high range is calibrated.
vrst rst_n 0 pwl(0 {dvdd} 5n {dvdd} 5.2n 0 150n 0 150.2n {dvdd})
ven cal_en 0 pwl(0 0 150n 0 150.2n {dvdd})
vsleep sleep 0 0
vlow low_gain 0 pwl(0 0 1600n 0 1600.2n {dvdd})
vthr4 thr4 0 0
vthr3 thr3 0 {dvdd}
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

xlogic dvdd clk rst_n cal_en sleep low_gain thr4 thr3 thr2 thr1 thr0 cmp
+ trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search awake range_low det_en cal_done
+ lodtrim_cal_cosim

* CHANNEL STAND-IN
* cmp is high while the DAC sinks less than the offset plus the search cell: 0.25 uA
* steps and a 0.125 uA cell in the high range, 2 uA steps, the fine DAC's 0.125 uA
* and a 1 uA cell in the low range.
bmagnitude magnitude 0 v = 16*u(v(trim_mag4)-dvdd/2) + 8*u(v(trim_mag3)-dvdd/2)
+ + 4*u(v(trim_mag2)-dvdd/2) + 2*u(v(trim_mag1)-dvdd/2) + u(v(trim_mag0)-dvdd/2)
bcode code 0 v = u(v(trim_sign)-dvdd/2) ? 32 + v(magnitude) : 31 - v(magnitude)
bcompare cmp_source 0 v = u(v(range_low)-dvdd/2)
+ ? ((v(code) - 31.5)*2 + 0.125 < offset_low_ua + u(v(search)-dvdd/2) ? dvdd : 0)
+ : ((v(code) - 31.5)*0.25 < offset_ua + 0.125*u(v(search)-dvdd/2) ? dvdd : 0)
rcmp cmp_source cmp 1k                ; 1 ns edge on the stand-in's cmp
ccmp cmp 0 1p

.control
set num_threads=1
save clk cal_en low_gain trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search awake range_low det_en cal_done cmp
tran 0.5n 3u
set wr_singlescale
set wr_vecnames
wrdata smoke.dat v(clk) v(cal_en) v(low_gain) v(trim_sign) v(trim_mag4) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0) v(search) v(awake) v(range_low) v(det_en) v(cal_done) v(cmp)
echo smoke_run_complete
.endc

.end
