lodtrim coarse trim DAC block test

.include block_corner.inc
.include sg13g2_stdcell.spice
.include ../../spice/bias.spice
.include ../../spice/trim_dac_coarse.spice

* SUPPLIES AND BIAS
vbias_avdd bias_avdd 0 {vsup}
vclamp_avdd clamp_avdd 0 {vsup}
vdac_avdd dac_avdd 0 {vsup}
vdvdd dvdd 0 {vsup}
iref 0 iref 10u
rref iref 0 10meg
xbias bias_avdd 0 iref vbn vbp clb bias
xclamp_diode clb clb clamp_avdd clamp_avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the core's clamp diode, on its own supply

* TIA INPUT HELD AT VM
* i(vin) is the current the DAC sources into in
vin in 0 dc {vm} ac 0
hsense noise_out 0 vin 1
xdacc dac_avdd 0 in vbn vbp low_gain sign mag4 mag3 mag2 mag1 mag0 search trim_dac_coarse

* KNOWN-ANSWER REFERENCES
* Read by the same lines as the DAC: 1 uA and 5 nA sourced into held nodes, a node 20 mV
* above in, a current that moves by 1 % when in moves by 30 mV either way, 20 fF, and the
* current noise of 100 kOhm
iknown 0 known_node 1u
vknown known_node 0 0
ismall 0 small_node 5n
vsmall small_node 0 0
bhold_ref hold_ref 0 v = v(in) + 0.02
vshift_ref shift_ref 0 0
bshift_ref 0 shift_ref i = 1u*(1 + abs(v(in) - {vm})/3)
vcap_ref cap_ref 0 dc 0 ac 0
ccap_ref cap_ref 0 20f
vnoise_ref noise_ref 0 dc 0 ac 0
rnoise_ref noise_ref 0 100k
hnoise_ref noise_ref_out 0 vnoise_ref 1

* CODE DECODE
* vcode is the offset-binary code b, swept at b + 0.25 so floor() never sits on an edge
vcode code 0 0
vsearch search_ctl 0 0
vrange range_ctl 0 1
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
brange range_src 0 v = {vsup}*v(range_ctl)

* KIT BUFFERS ON DVDD
xbuf_sign sign sign_src dvdd 0 sg13g2_buf_1
xbuf_mag0 mag0 mag0_src dvdd 0 sg13g2_buf_1
xbuf_mag1 mag1 mag1_src dvdd 0 sg13g2_buf_1
xbuf_mag2 mag2 mag2_src dvdd 0 sg13g2_buf_1
xbuf_mag3 mag3 mag3_src dvdd 0 sg13g2_buf_1
xbuf_mag4 mag4 mag4_src dvdd 0 sg13g2_buf_1
xbuf_search search search_src dvdd 0 sg13g2_buf_1
xbuf_range low_gain range_src dvdd 0 sg13g2_buf_1

.control
set num_threads=1

* LOW RANGE, TRANSFER OVER ALL 64 CODES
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

* range switch drop at the end codes, in less bus
let drop = (v(in) - v(xdacc.bus))*1e3
let drop_sink = drop[63]
let drop_source = -drop[0]
echo "result range_drop_sink_mv = $&drop_sink"
echo "result range_drop_source_mv = $&drop_source"

* HEADROOM AT THE END CODES
* The full-scale sink must hold its level with in 30 mV lower, and the full-scale source
* with in 30 mV higher.
alter vcode dc = 63.25
op
set vm_now = "$&v(in)"
set end_level = "$&i(vin)"
set shift_ref_level = "$&i(vshift_ref)"
let in_shifted = v(in) - 0.03
alter vin dc = $&in_shifted
op
let sink_shift = abs(i(vin)/$end_level - 1)*100
echo "result sink_shift_pct = $&sink_shift"
let shift_ref_pct = abs(i(vshift_ref)/$shift_ref_level - 1)*100
echo "result shift_reference_pct = $&shift_ref_pct"
alter vcode dc = 0.25
alter vin dc = $vm_now
op
set end_level = "$&i(vin)"
let in_shifted = v(in) + 0.03
alter vin dc = $&in_shifted
op
let source_shift = abs(i(vin)/$end_level - 1)*100
echo "result source_shift_pct = $&source_shift"
alter vin dc = $vm_now

* SEARCH CELL
alter vcode dc = 32.25
op
set search_off = "$&i(vin)"
alter vsearch dc = 1
op
let search_step = (i(vin) - $search_off)*1e6
echo "result search_ua = $&search_step"
alter vsearch dc = 0

* HIGH RANGE, EVERY CELL DUMPED
* The current reaching in is read in nA at every code, with the search input low and high.
alter vrange dc = 0
foreach search_value 0 1
  alter vsearch dc = $search_value
  dc vcode 0.25 63.25 1
  let off_level = i(vin)*1e9
  let off_supply = -i(vdac_avdd)*1e6
  let code_index = 0
  while code_index < 64
    let off_now = off_level[code_index]
    let off_supply_now = off_supply[code_index]
    echo "off $&code_index $search_value $&off_now $&off_supply_now"
    let code_index = code_index + 1
  end
end
alter vsearch dc = 0
let small = i(vsmall)*1e9
let small_now = small[0]
echo "result off_reference_na = $&small_now"
let hold = (v(xdacc.bus) - v(in))*1e3
let hold_now = hold[0]
echo "result bus_hold_mv = $&hold_now"
let hold_ref = (v(hold_ref) - v(in))*1e3
let hold_ref_now = hold_ref[0]
echo "result hold_reference_mv = $&hold_ref_now"

* CAPACITANCE AT IN IN BOTH RANGES
alter vin ac = 1
alter vcap_ref ac = 1
foreach range_value 1 0
  alter vrange dc = $range_value
  foreach code_value 0.25 6.25 31.25 32.25 36.25 63.25
    alter vcode dc = $code_value
    ac lin 8 10meg 80meg
    let cin = -imag(i(vin))/(2*pi*frequency)*1e15
    let cin_10 = cin[0]
    let cin_80 = cin[7]
    if $range_value = 1
      echo "cin_low $code_value $&cin_10 $&cin_80"
    else
      echo "cin_high $code_value $&cin_10 $&cin_80"
    end
  end
end
let cap_ref_value = -imag(i(vcap_ref))/(2*pi*frequency)*1e15
let cap_ref_10 = cap_ref_value[0]
echo "result cap_reference_ff = $&cap_ref_10"
alter vin ac = 0
alter vcap_ref ac = 0

* NOISE AT CODE 36, LOW RANGE
* Code 36 sinks 9 uA, about three sigma of the low range's offset before trim.
alter vrange dc = 1
alter vcode dc = 36.25
noise v(noise_out) vin dec 20 1meg 80meg
let noise_total = onoise_total*1e9
echo "result noise_na = $&noise_total"
noise v(noise_ref_out) vnoise_ref dec 20 1meg 80meg
let noise_ref_total = onoise_total*1e9
echo "result noise_reference_na = $&noise_ref_total"
.endc
.end
