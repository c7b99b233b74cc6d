* lodtrim model fit: sleep and wake of the loop at code 40

.include model_inputs.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE 40 AND SLEEP
* sign 1, magnitude 8. Asleep from 10 ns to 60 ns, a clock of the logic, which is
* several time constants of A3 and Rf alone.
vsign sign 0 {vdd}
vmag3 mag3 0 {vdd}
vmag0 mag0 0 0
vsearch search 0 0
vawake awake 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd})

vlowgain low_gain 0 0
xtia avdd 0 in out out ref awake low_gain clb tia_core
xdac avdd 0 in vbn vbp sign mag0 mag3 mag0 mag0 mag0 search trim_dac
xdacc avdd 0 in vbn vbp low_gain sign mag0 mag3 mag0 mag0 mag0 search trim_dac_coarse
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp clb bias
xload cmp_b cmp avdd 0 sg13g2_inv_1
xpd in pd photodiode

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f
xcw_cmp cmp 0 cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 90n
let awake_v = v(awake)
let in_v = v(in)
let out_v = v(out)
let ref_v = v(ref)
wrdata wake.dat awake_v in_v out_v ref_v
.endc
.end
