* lodtrim whole channel: start-up, calibration, dark, pulses, sleep and wake, short sleep, range changes

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice
.include bench/lodtrim_cal_cosim.spice
.model lodtrim_cal_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lodtrim_cal.vvp"])

.param ramp = 1u
.param tstop = 10.4u

* SUPPLIES AND BIAS
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
iiref 0 iref pwl(0 0 {ramp} 10u)
riref iref 0 10meg

* CLOCK, 20 MHZ, 200 PS EDGES THROUGH 50 OHM
vclk clk_source 0 pulse(0 {dvdd} 10n 200p 200p 24.8n 50n)
rclk clk_source clk 50
xbclk clk_load clk dvdd 0 sg13g2_buf_1

* CONTROL PINS
* rst_n is asserted 5 ns after the start, because the logic only sees a falling edge,
* and held until 1 us after the ramp ends. cal_en rises with the release.
vrst rst_n 0 pwl(0 {dvdd} 5n {dvdd} 5.5n 0 2u 0 2.001u {dvdd})
vcalen cal_en 0 pwl(0 0 2u 0 2.001u {dvdd})
* A long sleep, then a short one of three clocks
vsleep sleep 0 pwl(0 0 4.8u 0 4.801u {dvdd} 5.9u {dvdd} 5.901u 0
+ 7.0u 0 7.001u {dvdd} 7.15u {dvdd} 7.151u 0)
* The low range is selected after the short sleep and searched then, the high range is
* selected again, and then the low range, which must not be searched a second time.
vlowgain low_gain 0 pwl(0 0 7.6u 0 7.601u {dvdd} 9.3u {dvdd} 9.301u 0 9.8u 0 9.801u {dvdd})
vthr4 thr4 0 0
vthr3 thr3 0 {dvdd}
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* PHOTODIODE
* 5 uA and 1 uA pulses of 5 ns before sleep and after wake, and one of thr x 0.25 uA
* + 0.6 uA (2.6 uA) before sleep. In the low range (threshold thr x 2 uA = 16 uA)
* 30 uA and 10 uA pulses, in the high range between 5 uA. vpd carries the photocurrent.
iph 0 pd_source pwl(0 0
+ 4.3u 0 4.3005u 5u 4.3055u 5u 4.306u 0
+ 4.4u 0 4.4005u 2.6u 4.4055u 2.6u 4.406u 0
+ 4.5u 0 4.5005u 1u 4.5055u 1u 4.506u 0
+ 6.5u 0 6.5005u 5u 6.5055u 5u 6.506u 0
+ 6.7u 0 6.7005u 1u 6.7055u 1u 6.706u 0
+ 9.1u 0 9.1005u 30u 9.1055u 30u 9.106u 0
+ 9.2u 0 9.2005u 10u 9.2055u 10u 9.206u 0
+ 9.7u 0 9.7005u 5u 9.7055u 5u 9.706u 0
+ 10.2u 0 10.2005u 30u 10.2055u 30u 10.206u 0
+ 10.3u 0 10.3005u 10u 10.3055u 10u 10.306u 0)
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
* Trapezoidal integration takes a fifth fewer iterations than the configuration's gear
* and moved no figure beyond its fourth digit at tt (extracted).
option method=trap
tran 0.1n 10.4u 0 1n uic

let iph = i(vpd)
let iavdd = -i(vavdd)
let vin = v(in)
* awake and the range are taken at the core, after their buffers
let awake = v(xdut.awake_a)
let range_low = v(xdut.lg_a)
wrdata channel.dat iph iavdd avdd out ref vin dvdd cmp det rst_n cal_en sleep awake det_en search
+ cal_done trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 range_low
.endc
.end
