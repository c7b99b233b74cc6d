* lodtrim model fit: loop gain and closed-loop levels in the low range

.include model_inputs.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE OF THE LOOP'S COARSE DAC
* Set by the control section, one operating point a code. The fine DAC is held at code
* 32 (sign 1, magnitude 0, no search), as the channel holds it in this range.
vsign sign 0 {vdd}
vmag4 mag4 0 0
vmag3 mag3 0 0
vmag2 mag2 0 0
vmag1 mag1 0 0
vmag0 mag0 0 0
vsearch search 0 {vdd}
vawake awake 0 {vdd}
vlowgain low_gain 0 {vdd}
vfine_sign fine_sign 0 {vdd}

* CLOSED LOOP
* Broken at fb for AC only, which opens Rf and Rf2 together.
xtia avdd 0 in out fb ref awake low_gain clb tia_core
xdac avdd 0 in vbn vbp fine_sign 0 0 0 0 0 0 trim_dac
xdacc avdd 0 in vbn vbp low_gain sign mag4 mag3 mag2 mag1 mag0 search trim_dac_coarse
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp clb bias
xload cmp_b cmp avdd 0 sg13g2_inv_1
xpd in pd photodiode

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f
xcw_cmp cmp 0 cparasitic c=5f

* Double injection between A3 and the resistors. The resistors are near 3 to 4 kOhm,
* no larger than A3's output resistance, so the voltage injection alone misreads the
* loop gain.
vmeas out brk dc 0
vinj fb brk dc 0 ac 1
iinj 0 brk dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

define trim_magnitude(b) (b gt 31.5) * (b - 32) + (b lt 31.5) * (31 - b)
define trim_bit(b, k) floor(trim_magnitude(b) / 2^k) - 2 * floor(trim_magnitude(b) / 2^(k + 1))

op
set supply = "$&v(avdd)"

* LOOP GAIN
* Tv from the voltage injection and Ti = i(vmeas)/i(vinj) from the current injection,
* written as they are for the fit to combine. The voltage run's plot is reached by name.
ac dec 50 1e4 1e10
let tv = -v(out)/v(fb)
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
set voltage_plot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 1e4 1e10
let ti = i(vmeas)/i(vinj)
let tv_re = real({$voltage_plot}.tv)
let tv_im = imag({$voltage_plot}.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let input_cap = {$voltage_plot}.input_cap
wrdata low_loop.dat tv_re tv_im ti_re ti_im input_cap

* LEVELS
* One operating point a code with the search cell on, each written to its own file.
foreach code 24 28 32 36 40
  alter vsign dc = ($code gt 31.5) * $supply
  alter vmag4 dc = trim_bit($code, 4) * $supply
  alter vmag3 dc = trim_bit($code, 3) * $supply
  alter vmag2 dc = trim_bit($code, 2) * $supply
  alter vmag1 dc = trim_bit($code, 1) * $supply
  alter vmag0 dc = trim_bit($code, 0) * $supply
  op
  let code_value = $code
  let in_v = v(in)
  let out_v = v(out)
  let ref_v = v(ref)
  wrdata levels_low_{$code}.dat code_value in_v out_v ref_v
end
.endc
.end
