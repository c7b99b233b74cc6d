lodtrim trim DAC block test

.include block_corner.inc
.include sg13g2_stdcell.spice
.include ../../spice/bias.spice
.include ../../spice/trim_dac.spice

* SUPPLIES AND BIAS
vbias_avdd bias_avdd 0 {vsup}
vdac_avdd dac_avdd 0 {vsup}
vdvdd dvdd 0 {vsup}
vclamp_avdd clamp_avdd 0 {vsup}
iref 0 iref 10u
rref iref 0 10meg
xbias bias_avdd 0 iref vbn vbp clb bias
xclamp_diode clb clb clamp_avdd clamp_avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the core's clamp diode, on its own supply

* TIA INPUT HELD AT VM
* i(vin) is the current the DAC sources into in
vin in 0 dc {vm} ac 0
hsense noise_out 0 vin 1
xdac dac_avdd 0 in vbn vbp sign mag4 mag3 mag2 mag1 mag0 search trim_dac

* KNOWN-ANSWER REFERENCES
* Read by the same lines as the DAC: 1 uA sourced into a held node, 20 fF, and
* the current noise of 100 kOhm
iknown 0 known_node 1u
vknown known_node 0 0
vcap_ref cap_ref 0 dc 0 ac 0
ccap_ref cap_ref 0 20f
vnoise_ref noise_ref 0 dc 0 ac 0
rnoise_ref noise_ref 0 100k
hnoise_ref noise_ref_out 0 vnoise_ref 1

* CODE DECODE
* vcode is the offset-binary code b, swept at b + 0.25 so floor() never sits on an edge
vcode code 0 0
vsearch search_ctl 0 0
bbit0 b0 0 v = floor(v(code)) - 2*floor(v(code)/2)
bbit1 b1 0 v = floor(v(code)/2) - 2*floor(v(code)/4)
bbit2 b2 0 v = floor(v(code)/4) - 2*floor(v(code)/8)
bbit3 b3 0 v = floor(v(code)/8) - 2*floor(v(code)/16)
bbit4 b4 0 v = floor(v(code)/16) - 2*floor(v(code)/32)
bbit5 b5 0 v = floor(v(code)/32) - 2*floor(v(code)/64)
bsign sign_src 0 v = {vsup}*v(b5)
bmag0 mag0_src 0 v = {vsup}*(v(b5)*v(b0) + (1-v(b5))*(1-v(b0)))
bmag1 mag1_src 0 v = {vsup}*(v(b5)*v(b1) + (1-v(b5))*(1-v(b1)))
bmag2 mag2_src 0 v = {vsup}*(v(b5)*v(b2) + (1-v(b5))*(1-v(b2)))
bmag3 mag3_src 0 v = {vsup}*(v(b5)*v(b3) + (1-v(b5))*(1-v(b3)))
bmag4 mag4_src 0 v = {vsup}*(v(b5)*v(b4) + (1-v(b5))*(1-v(b4)))
bsearch search_src 0 v = {vsup}*v(search_ctl)

* KIT BUFFERS ON DVDD
xbuf_sign sign sign_src dvdd 0 sg13g2_buf_1
xbuf_mag0 mag0 mag0_src dvdd 0 sg13g2_buf_1
xbuf_mag1 mag1 mag1_src dvdd 0 sg13g2_buf_1
xbuf_mag2 mag2 mag2_src dvdd 0 sg13g2_buf_1
xbuf_mag3 mag3 mag3_src dvdd 0 sg13g2_buf_1
xbuf_mag4 mag4 mag4_src dvdd 0 sg13g2_buf_1
xbuf_search search search_src dvdd 0 sg13g2_buf_1

.control
set num_threads=1

* TRANSFER OVER ALL 64 CODES
dc vcode 0.25 63.25 1
let level = i(vin)*1e6
let supply = -i(vdac_avdd)*1e6
let code_index = 0
while code_index < 64
  let level_now = level[code_index]
  let supply_now = supply[code_index]
  echo "level $&code_index $&level_now $&supply_now"
  let code_index = code_index + 1
end
let known = i(vknown)*1e6
let known_now = known[0]
echo "result sign_reference_ua = $&known_now"
let bias_supply = -i(vbias_avdd)*1e6
let bias_now = bias_supply[0]
echo "result bias_ua = $&bias_now"

* SEARCH CELL
alter vcode dc = 32.25
op
set search_off = "$&i(vin)"
alter vsearch dc = 1
op
let search_step = (i(vin) - $search_off)*1e6
echo "result search_ua = $&search_step"
alter vsearch dc = 0

* CAPACITANCE AT IN
alter vin ac = 1
alter vcap_ref ac = 1
foreach code_value 0.25 6.25 31.25 32.25 63.25
  alter vcode dc = $code_value
  ac lin 8 10meg 80meg
  let cin = -imag(i(vin))/(2*pi*frequency)*1e15
  let cin_10 = cin[0]
  let cin_80 = cin[7]
  echo "cin $code_value $&cin_10 $&cin_80"
end
let cap_ref_value = -imag(i(vcap_ref))/(2*pi*frequency)*1e15
let cap_ref_10 = cap_ref_value[0]
echo "result cap_reference_ff = $&cap_ref_10"
alter vin ac = 0
alter vcap_ref ac = 0

* NOISE AT CODE 6
alter vcode dc = 6.25
noise v(noise_out) vin dec 20 1meg 80meg
let noise_total = onoise_total*1e9
echo "result noise_na = $&noise_total"
noise v(noise_ref_out) vnoise_ref dec 20 1meg 80meg
let noise_ref_total = onoise_total*1e9
echo "result noise_reference_na = $&noise_ref_total"
.endc
.end
