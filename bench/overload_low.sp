* lodtrim overload in the low range: strong returns from 100 uA to 2 mA, each followed by a 30 uA return

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice
.include bench/lodtrim_cal_cosim.spice
.model lodtrim_cal_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lodtrim_cal.vvp"])

* SUPPLIES AND BIAS
* The supplies start settled. The operating point is solved asleep and reset wakes the
* core at 5 ns.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* CLOCK, 20 MHZ, 200 PS EDGES THROUGH 50 OHM
* The clock runs through the range change and the low range's search, stops while low at
* 1.9 us, and runs again from 3.85 to 4.75 us while the logic puts the channel to sleep and
* wakes it.
vclk clk_free 0 pulse(0 1 160n 200p 200p 24.8n 50n)
bclk clk_source 0 v = {dvdd} * v(clk_free) * (time < 1.9u || (time > 3.85u && time < 4.75u) ? 1 : 0)
rclk clk_source clk 50
xbclk clk_load clk dvdd 0 sg13g2_buf_1

* CONTROL PINS, LOW RANGE, THRESHOLD CODE 8 (16 UA)
* low_gain is high from the start, so the logic selects the low range after reset release.
* cal_en follows once the range has changed and searches the low range.
vrst rst_n 0 pwl(0 {dvdd} 5n {dvdd} 5.5n 0 0.2u 0 0.201u {dvdd})
vlowgain low_gain 0 {dvdd}
vcalen cal_en 0 pwl(0 0 0.55u 0 0.551u {dvdd})
vsleep sleep 0 pwl(0 0 3.9u 0 3.901u {dvdd} 4.35u {dvdd} 4.351u 0)
vthr4 thr4 0 0
vthr3 thr3 0 {dvdd}
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* PHOTODIODE
* Three pairs, 0.6 us apart: a strong 5 ns pulse with 0.5 ns edges, then a 30 uA pulse
* starting 50 ns after the strong one starts. A fourth 2 mA pulse comes in sleep, and its
* 30 uA pulse after the wake-up. vpd carries the photocurrent.
iph 0 pd_source pwl(0 0
+ 2.0u 0 2.0005u 100u 2.0055u 100u 2.006u 0
+ 2.05u 0 2.0505u 30u 2.0555u 30u 2.056u 0
+ 2.6u 0 2.6005u 500u 2.6055u 500u 2.606u 0
+ 2.65u 0 2.6505u 30u 2.6555u 30u 2.656u 0
+ 3.2u 0 3.2005u 2m 3.2055u 2m 3.206u 0
+ 3.25u 0 3.2505u 30u 3.2555u 30u 3.256u 0
+ 4.2u 0 4.2005u 2m 4.2055u 2m 4.206u 0
+ 4.85u 0 4.8505u 30u 4.8555u 30u 4.856u 0)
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
* Trapezoidal integration takes a fifth fewer iterations than gear, as in the channel run.
option reltol=1e-3 method=trap
tran 0.1n 5.0u 0 2n
let iph = i(vpd)
let vin = v(in)
* awake is taken at the core, after its buffer
let awake = v(xdut.awake_a)
wrdata overload.dat iph avdd vin out det det_en dvdd awake
.endc
.end
