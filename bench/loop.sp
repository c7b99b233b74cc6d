* lodtrim feedback loop, broken at the feedback resistor, awake and asleep

.lib cornerMOSlv.lib mos_tt
.include bench/photodiode.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg

* BLOCKS AROUND THE LOOP
* The DAC sits at mid code and loads the input, the comparator loads out and ref.
vsign sign 0 {dvdd}
vmag mag 0 0
vsearch search 0 0
vawake awake 0 {dvdd}
xtia avdd 0 in out fb ref awake tia_core
xdac avdd 0 in vbn vbp sign mag mag mag mag mag search trim_dac
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp bias
xbuf cmp_d cmp avdd 0 sg13g2_buf_1
xpd in pd photodiode

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f

* Largest load that out and ref take from outside the channel, 0.5 pF in the third run
cload_out out 0 1a
cload_ref ref 0 1a

* Series injection between A3 and the resistor. The resistor side is 20 kOhm or more
* and A3 drives a few hundred ohms, so T = -v(out)/v(fb) to within a few percent.
vinj fb out dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
set awake_level = "$&v(awake)"
ac dec 50 1e4 1e10
let t_re = real(-v(out)/v(fb))
let t_im = imag(-v(out)/v(fb))
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
wrdata loop_awake.dat t_re t_im input_cap

alter vawake dc=0
op
ac dec 50 1e4 1e10
let t_re = real(-v(out)/v(fb))
let t_im = imag(-v(out)/v(fb))
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
wrdata loop_sleep.dat t_re t_im input_cap

alter vawake dc=$awake_level
alter cload_out = 0.5p
alter cload_ref = 0.5p
op
ac dec 50 1e4 1e10
let t_re = real(-v(out)/v(fb))
let t_im = imag(-v(out)/v(fb))
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
wrdata loop_loaded.dat t_re t_im input_cap
.endc
.end
