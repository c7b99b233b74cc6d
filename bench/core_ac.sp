* lodtrim drawn TIA core alone, awake, transimpedance

.include bench/photodiode.spice

* SUPPLY, WAKE AND RANGE
* awake is held high in the high range, and fb is tied to out as in the channel. The
* clamp's diode takes the bias block's 50 uA sink, which the bench supplies here as it
* supplies iref to the channel. The clamp is off in the dark either way.
vavdd avdd 0 {vdd}
vawake awake 0 {vdd}
vlowgain low_gain 0 0
iclamp clg 0 50u

* PHOTODIODE
iph 0 pd dc 0 ac 1
xpd in pd photodiode

xdut avdd 0 in out out ref awake low_gain clg tia_core

* LOADS OF THE CHANNEL
* The comparator's input at out and the trim DAC at mid code at in, read at 100 MHz
* from an AC run of spice/comparator.spice and spice/trim_dac.spice (schematic, with
* their own wire estimates, bias block and iref 10 uA, each input held at ref by a
* voltage source). The largest of tt, slow and fast is used: 174 fF at out and 26 fF
* at in, both at slow. The channel's routes outside the core add 10 fF and 20 fF.
cout out 0 184f
cin in 0 46f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
ac dec 100 1e5 3e9
* wrdata writes a complex vector as two columns, so tz is made real here.
let tz = abs(v(out))
wrdata ac.dat tz
.endc
.end
