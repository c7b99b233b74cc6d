* lodtrim offset before and after calibration in both ranges, one mismatch sample

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice
.include bench/lodtrim_cal_cosim.spice
.model lodtrim_cal_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lodtrim_cal.vvp"])

* SUPPLIES AND BIAS
* The supplies start settled. The operating point is solved asleep, because the
* co-simulated logic drives its outputs low there, and reset wakes the core at 5 ns.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* CLOCK, 20 MHZ, 200 PS EDGES THROUGH 50 OHM
* The logic is idle outside the searches, so the clock runs only from before reset
* release to after the high range's cal_done, and from the range change to after the low
* range's cal_done. Its edges set most of the time steps, and this halves the run. It
* stops while low.
vclk clk_free 0 pulse(0 1 260n 200p 200p 24.8n 50n)
bclk clk_source 0 v = {dvdd} * v(clk_free) * (time < 1.5u || (time > 1.75u && time < 3.05u) ? 1 : 0)
rclk clk_source clk 50
xbclk clk_load clk dvdd 0 sg13g2_buf_1

* CONTROL PINS, THRESHOLD CODE 0
vrst rst_n 0 pwl(0 {dvdd} 5n {dvdd} 5.5n 0 0.3u 0 0.301u {dvdd})
vcalen cal_en 0 pwl(0 0 0.3u 0 0.301u {dvdd})
vsleep sleep 0 0
* The low range is selected once the high range's ramps are over, and is searched then.
vlowgain low_gain 0 pwl(0 0 1.75u 0 1.751u {dvdd})
vthr4 thr4 0 0
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* INPUT CURRENT RAMPS
* Up and down over both signs, once at the reset code and once after each range's
* calibration. The trip is the mean of the up and down crossings, which cancels the delay.
* The low range's ramp is 8 times steeper, the same slope at out.
iph 0 pd_source pwl(0 0 50n -3u 150n 3u 250n -3u 275n 0
+ 1.5u 0 1.52u -1u 1.62u 1u 1.72u -1u 1.75u 0
+ 3.05u 0 3.07u -8u 3.17u 8u 3.27u -8u 3.3u 0)
vpd pd_source pd 0
xpd in pd photodiode

* CHANNEL AND LOGIC
xdut avdd 0 dvdd 0 in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ search awake range_low det_en cmp det lodtrim_channel
xlogic dvdd clk rst_n cal_en sleep low_gain thr4 thr3 thr2 thr1 thr0 cmp trim_sign trim_mag4
+ trim_mag3 trim_mag2 trim_mag1 trim_mag0 search awake range_low det_en cal_done lodtrim_cal_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* reltol 1e-3 moved the offsets by under 2 nA against 1e-4 over four seeds at tt and
* takes half the time. A largest step of 5 ns in place of 2 ns moved them by under 3 nA
* (one seed at tt) and saves a tenth of the time, and trapezoidal integration moved them
* by under 20 nA in the low range and 6 nA in the high range and saves a fifth. Most of
* the time goes to the two clocked searches.
option reltol=1e-3 method=trap
tran 0.1n 3.3u 0 5n
let iph = i(vpd)
wrdata mc.dat iph cmp dvdd cal_done
.endc
.end
