* lodtrim feedback loop, broken at the feedback resistors, awake, asleep and in the low range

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
vlowgain low_gain 0 0
xtia avdd 0 in out fb ref awake low_gain clb tia_core
xdac avdd 0 in vbn vbp sign mag mag mag mag mag search trim_dac
xdacc avdd 0 in vbn vbp low_gain sign mag mag mag mag mag search trim_dac_coarse
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp clb bias
xbuf cmp_d cmp avdd 0 sg13g2_buf_1
xpd in pd photodiode

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f

* Largest load that out and ref take from outside the channel, 0.5 pF in the third run
cload_out out 0 1a
cload_ref ref 0 1a

* Series injection between A3 and the resistors. The resistor side is 20 kOhm or more
* and A3 drives a few hundred ohms, so T = -v(out)/v(fb) to within a few percent. In the
* low range the resistors are near 4 kOhm, so that run adds a current injection at brk
* and combines the two (Middlebrook's double injection).
vmeas out brk dc 0
vinj fb brk dc 0 ac 1
iinj 0 brk dc 0 ac 0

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

* LOW RANGE
* Tv from the voltage injection, Ti = i(vmeas)/i(vinj) from the current injection,
* T = (Tv Ti - 1) / (Tv + Ti + 2). The voltage run's plot is reached by its name.
alter cload_out = 1a
alter cload_ref = 1a
alter vlowgain dc=$awake_level
op
ac dec 50 1e4 1e10
let voltage_gain = -v(out)/v(fb)
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
set voltage_plot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 1e4 1e10
let current_gain = i(vmeas)/i(vinj)
let voltage_gain = {$voltage_plot}.voltage_gain
let input_cap = {$voltage_plot}.input_cap
let t = (voltage_gain * current_gain - 1)/(voltage_gain + current_gain + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_low.dat t_re t_im input_cap
.endc
.end
