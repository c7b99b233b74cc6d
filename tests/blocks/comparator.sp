lodtrim comparator block test

.include block_corner.inc
.include sg13g2_stdcell.spice
.include ../../spice/bias.spice
.include ../../spice/comparator.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vsup}
vbias_avdd bias_avdd 0 {vsup}
vdvdd dvdd 0 {vsup}
vclamp_avdd clamp_avdd 0 {vsup}
iref 0 iref 10u
rref iref 0 10meg
xbias bias_avdd 0 iref vbn vbp clb bias
xclamp_diode clb clb clamp_avdd clamp_avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the core's clamp diode, on its own supply

* INPUTS
* out = ref + vdiff, and the step source adds the transient overdrive
vref ref 0 {vm}
vdiff out_dc ref 0
vstep out out_dc pwl(0 0.03 20n 0.03 20.1n -0.03 60n -0.03 60.1n 0.03 100n 0.03)
bhalf half 0 v={vsup/2}

* KNOWN-ANSWER REFERENCES
* Read by the same lines as the comparator: a trip at +4 mV with the comparator's
* polarity, and edges 2.00 ns after the rising step and 3.00 ns after the falling one
btrip_ref trip_ref 0 v = {vsup/2} - 50*(v(out_dc) - v(ref) - 0.004)
vedge_ref edge_ref 0 pwl(0 0 22n 0 22.1n {vsup} 63n {vsup} 63.1n 0)

xcmp avdd 0 out ref vbp cmp comparator
xload cmp_buf cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1

* OPERATING POINT AT BALANCE
alter vstep pwl = [ 0 0 1u 0 ]
op
let tail = @n.xcmp.xtail.nsg13_lv_pmos[ids]*1e6
let supply = -i(vavdd)*1e6
let headroom = v(avdd) - v(xcmp.tail)
echo "result tail_ua = $&tail"
echo "result cmp_supply_ua = $&supply"
echo "result tail_vsd = $&headroom"

* TRIP
dc vdiff -0.03 0.03 0.0001
meas dc trip when v(cmp)=v(half)
meas dc trip_known when v(trip_ref)=v(half)
let trip_mv = trip*1e3
let trip_known_mv = trip_known*1e3
echo "result trip_mv = $&trip_mv"
echo "result trip_reference_mv = $&trip_known_mv"

* POLARITY
alter vdiff dc = -0.15
op
let level = v(cmp)/v(avdd)
echo "result high_below = $&level"
alter vdiff dc = 0.15
op
let level = v(cmp)/v(avdd)
echo "result low_above = $&level"

* DELAY FOR 30 MV OF OVERDRIVE
alter vdiff dc = 0
alter vstep pwl = [ 0 0.03 20n 0.03 20.1n -0.03 60n -0.03 60.1n 0.03 100n 0.03 ]
tran 10p 100n
meas tran rise_at when v(cmp)=v(half) rise=1 from=20n
meas tran fall_at when v(cmp)=v(half) fall=1 from=60n
let rise_ns = (rise_at - 20.05n)*1e9
let fall_ns = (fall_at - 60.05n)*1e9
echo "result delay_rise_ns = $&rise_ns"
echo "result delay_fall_ns = $&fall_ns"
meas tran rise_known when v(edge_ref)=v(half) rise=1 from=20n
meas tran fall_known when v(edge_ref)=v(half) fall=1 from=60n
let rise_known_ns = (rise_known - 20.05n)*1e9
let fall_known_ns = (fall_known - 60.05n)*1e9
echo "result delay_rise_reference_ns = $&rise_known_ns"
echo "result delay_fall_reference_ns = $&fall_known_ns"

* RECOVERY FROM THE STANDING IMBALANCE
* out starts 110 mV above ref, as in the dark at thr = 24, and steps to 10 mV below it.
* The reference edge is 2.50 ns after the step.
alter vstep pwl = [ 0 0.11 20n 0.11 20.1n -0.01 40n -0.01 40.1n 0.11 60n 0.11 ]
let high = v(avdd)[0]
alter vedge_ref pwl = [ 0 0 22.5n 0 22.6n $&high 60n $&high ]
tran 10p 60n
meas tran recover_at when v(cmp)=v(half) rise=1 from=20n
meas tran recover_known when v(edge_ref)=v(half) rise=1 from=20n
let recover_ns = (recover_at - 20.05n)*1e9
let recover_known_ns = (recover_known - 20.05n)*1e9
echo "result delay_recover_ns = $&recover_ns"
echo "result delay_recover_reference_ns = $&recover_known_ns"
.endc
.end
