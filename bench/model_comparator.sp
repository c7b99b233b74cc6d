* lodtrim model fit: comparator offset, and delay from a standing imbalance

.include model_inputs.spice
.include model_levels.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg
xbias avdd 0 iref vbn vbp clb bias

* INPUTS
* ref sits at the replica's level, and out = ref + vdiff + the step source.
vref ref 0 {replica_level}
vdiff out_dc ref 0
vstep out out_dc pwl(0 0 1 0)

xcmp avdd 0 out ref vbp cmp comparator
xload cmp_b cmp avdd 0 sg13g2_inv_1
xcw_cmp cmp 0 cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OFFSET
op
let half = v(avdd)/2
set half = "$&half"
dc vdiff -0.03 0.03 0.0002
let diff_v = v(out) - v(ref)
let cmp_v = v(cmp)
let supply_v = v(avdd)
wrdata comparator_dc.dat diff_v cmp_v supply_v
meas dc trip when v(cmp) = $half
set trip = "$&trip"
echo "comparator trip $trip V"

* DELAY
* out steps at 2 ns with a 0.1 ns edge from ref + standing to trip - overdrive. The
* standing levels are those of thr = 8 and about thr = 24 in the dark.
foreach standing 0.037 0.11
  foreach overdrive 0.002 0.003 0.005 0.01 0.02 0.04
    let low = $trip - $overdrive
    set low = "$&low"
    alter vstep pwl = [ 0 $standing 2n $standing 2.1n $low 22n $low ]
    tran 10p 22n
    let diff_v = v(out) - v(ref)
    let cmp_v = v(cmp)
    let supply_v = v(avdd)
    wrdata comparator_{$standing}_{$overdrive}.dat diff_v cmp_v supply_v
  end
end
.endc
.end
