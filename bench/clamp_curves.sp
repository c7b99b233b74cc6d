* lodtrim input clamp: one clamp PMOS against the trip point, fixed gates and the mirror bias

.include corner.inc
.include ../../../spice/bias.spice

* Onset is the in voltage at which the clamp draws 1 uA, printed less the trip point Vm.
* Each corner runs in its own folder, as the device sweep does, with a corner.inc that
* holds the kit's .lib lines for the MOS and capacitor corners, .temp and .param vsup.

vdd avdd 0 {vsup}

* TRIP POINT
* One replica unit with its loads, input tied to output, without the header and footer.
* It sits within 5 mV of the dark level of in in the overload run.
xnr vm vm 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpr vm vm avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xnrl vm vm 0 0 sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xprl vm vm avdd avdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* CLAMP ON A FIXED GATE
.param gate=0.4
vgate fixed 0 {gate}
vfixed in_fixed 0 0
xfixed in_fixed fixed 0 avdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u

* CLAMP WITH ITS MIRROR BIAS
* The devices of the INPUT CLAMP section of the TIA core, with vdiode to read the
* diode current, and the bias block's clamp sink fed by the bench's iref.
iiref 0 iref 10u
riref iref 0 10meg
xbias avdd 0 iref vbn vbp clg bias
vbiased in_biased 0 dc 0.5 ac 1
xmcl in_biased clg 0 avdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
vdiode avdd diode_source 0
xmcd clg clg diode_source avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xccl avdd clg cap_cmim w=25u l=25u

.control
set num_threads=1
op
set trip = "$&v(vm)"
set supply = "$&v(avdd)"
let top = v(avdd) - 0.0005
set top_v = "$&top"
echo "trip $trip"

* FIXED GATES
* A gate that leaves the clamp under 1 uA up to avdd prints no onset. The step added at
* the last point lets the measure cross there instead of failing.
echo "gate gate_v onset_less_vm_v leak_at_vm_a current_at_avdd_a"
foreach gate_v 0.3 0.35 0.4 0.5 0.6 0.7 0.75 0.8 0.9
  alterparam gate=$gate_v
  reset
  dc vfixed 0 $supply 0.001
  let clamp = -i(vfixed)
  let marked = clamp + 2e-6 * (v(in_fixed) gt $top_v)
  meas dc onset when marked=1e-6
  meas dc leak find clamp at=$trip
  meas dc full find clamp at=$top_v
  let edge = $supply - 0.002
  if onset lt edge
    let onset_less = onset - $trip
    echo "gate $gate_v $&onset_less $&leak $&full"
  else
    echo "gate $gate_v none $&leak $&full"
  end
end

* MIRROR BIAS
op
set clg_v = "$&v(clg)"
set diode_a = "$&i(vdiode)"
dc vbiased 0 $supply 0.001
let clamp = -i(vbiased)
meas dc onset when clamp=1e-6
meas dc leak find clamp at=$trip
meas dc full find clamp at=$top_v
let onset_less = onset - $trip
set line = "bias $clg_v $diode_a $&onset_less $&leak $&full"
alter vbiased dc = $trip
ac lin 1 1meg 1meg
let added = -imag(i(vbiased)) / (2 * pi * 1e6)
echo "bias clg_v diode_a onset_less_vm_v leak_at_vm_a current_at_avdd_a added_f"
echo "$line $&added"
.endc
.end
