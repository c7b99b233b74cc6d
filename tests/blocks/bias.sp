lodtrim bias block test

.include block_corner.inc
.include sg13g2_stdcell.spice
.include ../../spice/bias.spice
.include ../../spice/trim_dac.spice
.include ../../spice/trim_dac_coarse.spice
.include ../../spice/comparator.spice

* SUPPLIES
* The bias and the clamp diode have their own supply sources so their currents are
* read alone. Every supply ramps from zero over 1 us for the start-up run.
vbias_avdd bias_avdd 0 dc {vsup} pwl(0 0 1u {vsup})
vclamp_avdd clamp_avdd 0 dc {vsup} pwl(0 0 1u {vsup})
vload_avdd load_avdd 0 dc {vsup} pwl(0 0 1u {vsup})
iref 0 iref 10u
rref iref 0 10meg
xbias bias_avdd 0 iref vbn vbp clb bias
xclamp_diode clb clb clamp_avdd clamp_avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the core's clamp diode

* KNOWN-ANSWER REFERENCE
* Read by the same lines as vbn and vbp: leaves the 2 mV band for good at 1.48 us
* after an earlier overshoot, so it has settled 480 ns after the ramp
vsettle_ref settle_ref 0 pwl(0 0 1u 0.5 1.1u 0.51 1.2u 0.5 1.3u 0.52 1.5u 0.5)

* NEXT STAGES ON THE LINES
* Fine DAC at code 31 (sign 0, magnitude 0), coarse DAC in the high range with every
* cell dumped, and comparator balanced at Vm
vtie_low tie_low 0 0
xdac load_avdd 0 dac_in vbn vbp tie_low tie_low tie_low tie_low tie_low tie_low tie_low trim_dac
vdac_in dac_in 0 {vm}
xdacc load_avdd 0 dacc_in vbn vbp tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low trim_dac_coarse
vdacc_in dacc_in 0 {vm}
vcmp_in cmp_in 0 {vm}
xcmp load_avdd 0 cmp_in cmp_in vbp cmp comparator

.control
set num_threads=1

* OPERATING POINT
op
let bias_supply = -i(vbias_avdd)*1e6
echo "result bias_ua = $&bias_supply"
let clamp_bias = -i(vclamp_avdd)*1e6
echo "result clb_ua = $&clamp_bias"
echo "result vbn = $&v(vbn)"
echo "result vbp = $&v(vbp)"
echo "result iref_node = $&v(iref)"

* START-UP FROM THE SUPPLY RAMP
* A line counts as settled once it stays within 2 mV of its final value.
tran 2n 3u
let vbn_end = v(vbn)[length(v(vbn))-1]
let vbp_end = v(vbp)[length(v(vbp))-1]
let clb_end = v(clb)[length(v(clb))-1]
let settle_ref_end = v(settle_ref)[length(v(settle_ref))-1]
let settle_ref_error = abs(v(settle_ref) - settle_ref_end)
let vbn_error = abs(v(vbn) - vbn_end)
let vbp_error = abs(v(vbp) - vbp_end)
let clb_error = abs(v(clb) - clb_end)
meas tran vbn_settled when vbn_error=2m fall=last
meas tran vbp_settled when vbp_error=2m fall=last
meas tran clb_settled when clb_error=2m fall=last
meas tran settle_ref_settled when settle_ref_error=2m fall=last
let vbn_settle = (vbn_settled - 1u)*1e9
let vbp_settle = (vbp_settled - 1u)*1e9
let clb_settle = (clb_settled - 1u)*1e9
echo "result vbn_settle_ns = $&vbn_settle"
echo "result vbp_settle_ns = $&vbp_settle"
echo "result clb_settle_ns = $&clb_settle"
let settle_ref_ns = (settle_ref_settled - 1u)*1e9
echo "result settle_reference_ns = $&settle_ref_ns"
.endc
.end
