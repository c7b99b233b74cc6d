* lodtrim model fit: loop gain, closed-loop levels and trim DAC levels, awake and asleep

.include model_inputs.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE OF THE LOOP'S DAC
* Set by the control section, one operating point a code.
vsign sign 0 {vdd}
vmag4 mag4 0 0
vmag3 mag3 0 0
vmag2 mag2 0 0
vmag1 mag1 0 0
vmag0 mag0 0 0
vsearch search 0 {vdd}
vawake awake 0 {vdd}

* CODE OF THE HELD DAC
* vcode is the offset-binary code b, swept at b + 0.25 so floor() never sits on an edge.
vcode code 0 32.25
bbit0 b0 0 v = floor(v(code)) - 2*floor(v(code)/2)
bbit1 b1 0 v = floor(v(code)/2) - 2*floor(v(code)/4)
bbit2 b2 0 v = floor(v(code)/4) - 2*floor(v(code)/8)
bbit3 b3 0 v = floor(v(code)/8) - 2*floor(v(code)/16)
bbit4 b4 0 v = floor(v(code)/16) - 2*floor(v(code)/32)
bbit5 b5 0 v = floor(v(code)/32) - 2*floor(v(code)/64)
bsign held_sign 0 v = {vdd}*v(b5)
bmag0 held_mag0 0 v = {vdd}*(v(b5)*v(b0) + (1-v(b5))*(1-v(b0)))
bmag1 held_mag1 0 v = {vdd}*(v(b5)*v(b1) + (1-v(b5))*(1-v(b1)))
bmag2 held_mag2 0 v = {vdd}*(v(b5)*v(b2) + (1-v(b5))*(1-v(b2)))
bmag3 held_mag3 0 v = {vdd}*(v(b5)*v(b3) + (1-v(b5))*(1-v(b3)))
bmag4 held_mag4 0 v = {vdd}*(v(b5)*v(b4) + (1-v(b5))*(1-v(b4)))
vsearch_held search_held 0 0

* CLOSED LOOP
* The loop is broken at Rf for AC only: vinj is 0 V at DC. The coarse DAC dumps every
* cell in the high range and only loads in.
vlowgain low_gain 0 0
xtia avdd 0 in out fb ref awake low_gain clb tia_core
xdac avdd 0 in vbn vbp sign mag4 mag3 mag2 mag1 mag0 search trim_dac
xdacc avdd 0 in vbn vbp low_gain sign mag4 mag3 mag2 mag1 mag0 search trim_dac_coarse
xcmp avdd 0 out ref vbp cmp comparator
xbias avdd 0 iref vbn vbp clb bias
xload cmp_b cmp avdd 0 sg13g2_inv_1
xpd in pd photodiode
vinj fb out dc 0 ac 1

* Routes outside the core, as in the channel netlist
xcw_in in 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f
xcw_cmp cmp 0 cparasitic c=5f

* DAC HELD AT THE TRIP POINT
* -i(vheld) is the current the DAC draws out of its output.
xdac_held avdd 0 held vbn vbp held_sign held_mag4 held_mag3 held_mag2 held_mag1 held_mag0 search_held trim_dac
vheld held 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* offset-binary code b: sign = b5, magnitude = sign ? b - 32 : 31 - b
define trim_magnitude(b) (b gt 31.5) * (b - 32) + (b lt 31.5) * (31 - b)
define trim_bit(b, k) floor(trim_magnitude(b) / 2^k) - 2 * floor(trim_magnitude(b) / 2^(k + 1))

* TRIP POINT
op
let trip = v(in)
alter vheld dc = $&trip
set supply = "$&v(avdd)"
echo "trip point $&trip V"

* DAC LEVELS AT THE TRIP POINT
dc vcode 0.25 63.25 1
let code_value = floor(v(code))
let dac_ua = -i(vheld)*1e6
wrdata dac_levels.dat code_value dac_ua

* SEARCH CELL
alter vcode dc = 32.25
op
set search_off = "$&i(vheld)"
alter vsearch_held dc = $supply
op
let search_ua = (i(vheld) - $search_off)*1e6
wrdata search_cell.dat search_ua
alter vsearch_held dc = 0

* LOOP GAIN, AWAKE
alter vcode dc = 32.25
op
ac dec 50 1e4 1e10
let t_re = real(-v(out)/v(fb))
let t_im = imag(-v(out)/v(fb))
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
wrdata loop_awake.dat t_re t_im input_cap

* LEVELS, AWAKE AND ASLEEP
* One operating point a code with the search cell on, each written to its own file.
foreach code 24 32 40 48 56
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
  let cmp_v = v(cmp)/v(avdd)
  wrdata levels_awake_{$code}.dat code_value in_v out_v ref_v cmp_v
end

alter vawake dc = 0
foreach code 24 32 40 48 56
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
  let cmp_v = v(cmp)/v(avdd)
  wrdata levels_sleep_{$code}.dat code_value in_v out_v ref_v cmp_v
end

* LOOP GAIN, ASLEEP
alter vsign dc = $supply
alter vmag4 dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
op
ac dec 50 1e4 1e10
let t_re = real(-v(out)/v(fb))
let t_im = imag(-v(out)/v(fb))
let input_cap = imag(-i(vinj)/v(in))/(2*pi*real(frequency))
wrdata loop_sleep.dat t_re t_im input_cap
.endc
.end
