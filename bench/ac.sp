* lodtrim transimpedance, awake, AC, high and low range

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* STATIC LOGIC INPUTS
* mid code b = 32 (sign 1, magnitude 0), awake, det unmasked
vsign trim_sign 0 {dvdd}
vmag4 trim_mag4 0 0
vmag3 trim_mag3 0 0
vmag2 trim_mag2 0 0
vmag1 trim_mag1 0 0
vmag0 trim_mag0 0 0
vsearch search 0 0
vawake awake 0 {dvdd}
vlowgain low_gain 0 0
vdeten det_en 0 {dvdd}

* PHOTODIODE
iph 0 pd dc 0 ac 1
xpd in pd photodiode

xdut avdd 0 dvdd 0 in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ search awake low_gain det_en cmp det lodtrim_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
set supply = "$&v(dvdd)"
ac dec 100 1e5 3e9
* wrdata writes a complex vector as two columns, so tz is made real here.
let tz = abs(v(out))
wrdata ac.dat tz

* LOW RANGE
* The coarse DAC takes the same mid code, and the fine DAC is held at code 32.
alter vlowgain dc = $supply
op
ac dec 100 1e5 3e9
let tz = abs(v(out))
wrdata ac_low.dat tz
.endc
.end
