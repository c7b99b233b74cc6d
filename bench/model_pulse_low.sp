* lodtrim model comparison: 30 uA, 5 ns light pulse at code 40 in the low range, transistors

.include model_inputs.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE 40 ON THE COARSE DAC, LOW RANGE
* The fine DAC takes sign 1 and magnitude 0, code 32, as the channel holds it.
vsign sign 0 {vdd}
vmag3 mag3 0 {vdd}
vmag0 mag0 0 0
vsearch search 0 0
vawake awake 0 {vdd}
vlowgain low_gain 0 {vdd}

* PHOTODIODE
* The pulse rises from 2 ns for 0.5 ns, stays 5 ns and falls for 0.5 ns.
iph 0 pd_source pwl(0 0 2n 0 2.5n 30u 7.5n 30u 8n 0)
vpd pd_source pd 0
xpd in pd photodiode

xtia avdd 0 in out out ref awake low_gain clb tia_core
xdac avdd 0 in vbn vbp sign mag0 mag0 mag0 mag0 mag0 search trim_dac
xdacc avdd 0 in vbn vbp low_gain sign mag0 mag3 mag0 mag0 mag0 search trim_dac_coarse
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp clb bias
xload cmp_b cmp avdd 0 sg13g2_inv_1

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f
xcw_cmp cmp 0 cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 30n
let out_v = v(out)
wrdata pulse_low_transistors.dat out_v
.endc
.end
