* lodtrim overload: strong returns from 20 uA to 2 mA, each followed by a 5 uA return

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice
.include bench/lodtrim_cal_cosim.spice
.model lodtrim_cal_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lodtrim_cal.vvp"])

* SUPPLIES AND BIAS
* The supplies start settled, as in the mc bench. The operating point is solved asleep
* and reset wakes the core at 5 ns.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* CLOCK, 20 MHZ, 200 PS EDGES THROUGH 50 OHM
* The clock stops while low at 1.8 us, after det_en has risen. The logic holds its code
* and det_en without it, and the awake pulses run with no clock edges. It runs again
* from 5.45 to 6.45 us, while the logic puts the channel to sleep and wakes it.
vclk clk_free 0 pulse(0 1 460n 200p 200p 24.8n 50n)
bclk clk_source 0 v = {dvdd} * v(clk_free) * (time < 1.8u || (time > 5.45u && time < 6.45u) ? 1 : 0)
rclk clk_source clk 50
xbclk clk_load clk dvdd 0 sg13g2_buf_1

* CONTROL PINS, THRESHOLD CODE 8
vrst rst_n 0 pwl(0 {dvdd} 5n {dvdd} 5.5n 0 0.5u 0 0.501u {dvdd})
vcalen cal_en 0 pwl(0 0 0.5u 0 0.501u {dvdd})
vsleep sleep 0 pwl(0 0 5.5u 0 5.501u {dvdd} 6.0u {dvdd} 6.001u 0)
vlowgain low_gain 0 0
vthr4 thr4 0 0
vthr3 thr3 0 {dvdd}
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* PHOTODIODE
* Four pairs, 1.1 us apart: a strong 5 ns pulse with 0.5 ns edges, then a 5 uA pulse
* starting 50 ns after the strong one starts. A fifth 2 mA pulse comes in sleep, and its
* 5 uA pulse after the wake-up. vpd carries the photocurrent.
iph 0 pd_source pwl(0 0
+ 2.0u 0 2.0005u 20u 2.0055u 20u 2.006u 0
+ 2.05u 0 2.0505u 5u 2.0555u 5u 2.056u 0
+ 3.1u 0 3.1005u 100u 3.1055u 100u 3.106u 0
+ 3.15u 0 3.1505u 5u 3.1555u 5u 3.156u 0
+ 4.2u 0 4.2005u 500u 4.2055u 500u 4.206u 0
+ 4.25u 0 4.2505u 5u 4.2555u 5u 4.256u 0
+ 5.3u 0 5.3005u 2m 5.3055u 2m 5.306u 0
+ 5.35u 0 5.3505u 5u 5.3555u 5u 5.356u 0
+ 5.8u 0 5.8005u 2m 5.8055u 2m 5.806u 0
+ 6.3u 0 6.3005u 5u 6.3055u 5u 6.306u 0)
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
tran 0.1n 6.5u 0 2n
let iph = i(vpd)
let vin = v(in)
* awake is taken at the core, after its buffer
let awake = v(xdut.awake_a)
wrdata overload.dat iph avdd vin out det det_en dvdd awake
.endc
.end
