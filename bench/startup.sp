* lodtrim start-up from a supply ramp

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice

.param ramp = 1u

* SUPPLIES AND BIAS
* Both supplies and the reference current ramp together over 1 us from zero.
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
iiref 0 iref pwl(0 0 {ramp} 10u)
riref iref 0 10meg

* STATIC LOGIC INPUTS, FOLLOWING DVDD
* reset code b = 32, awake, high range, det masked
bsign trim_sign 0 v = v(dvdd)
vmag4 trim_mag4 0 0
vmag3 trim_mag3 0 0
vmag2 trim_mag2 0 0
vmag1 trim_mag1 0 0
vmag0 trim_mag0 0 0
vsearch search 0 0
bawake awake 0 v = v(dvdd)
vlowgain low_gain 0 0
vdeten det_en 0 0

* PHOTODIODE, DARK
iph 0 pd 0
xpd in pd photodiode

xdut avdd 0 dvdd 0 in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ search awake low_gain det_en cmp det lodtrim_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 3u 0 2n uic
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
wrdata startup.dat out ref vbn vbp
.endc
.end
