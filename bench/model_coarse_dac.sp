* lodtrim model fit: coarse DAC levels and search cell in the low range

.include model_inputs.spice
.include model_low_levels.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg
xbias avdd 0 iref vbn vbp clb bias

* CODE OF THE COARSE DAC
* vcode is the offset-binary code b, swept at b + 0.25 so floor() never sits on an edge.
vcode code 0 32.25
bbit0 b0 0 v = floor(v(code)) - 2*floor(v(code)/2)
bbit1 b1 0 v = floor(v(code)/2) - 2*floor(v(code)/4)
bbit2 b2 0 v = floor(v(code)/4) - 2*floor(v(code)/8)
bbit3 b3 0 v = floor(v(code)/8) - 2*floor(v(code)/16)
bbit4 b4 0 v = floor(v(code)/16) - 2*floor(v(code)/32)
bbit5 b5 0 v = floor(v(code)/32) - 2*floor(v(code)/64)
bsign sign 0 v = {vdd}*v(b5)
bmag0 mag0 0 v = {vdd}*(v(b5)*v(b0) + (1-v(b5))*(1-v(b0)))
bmag1 mag1 0 v = {vdd}*(v(b5)*v(b1) + (1-v(b5))*(1-v(b1)))
bmag2 mag2 0 v = {vdd}*(v(b5)*v(b2) + (1-v(b5))*(1-v(b2)))
bmag3 mag3 0 v = {vdd}*(v(b5)*v(b3) + (1-v(b5))*(1-v(b3)))
bmag4 mag4 0 v = {vdd}*(v(b5)*v(b4) + (1-v(b5))*(1-v(b4)))
vsearch search 0 0
vlowgain low_gain 0 {vdd}
vfine_sign fine_sign 0 {vdd}

* BOTH DACS HELD AT THE LOW RANGE'S TRIP POINT
* The fine DAC sits at code 32 as in the channel. -i(vheld) is the current both draw
* out of their output. The sweep runs on the DACs and the bias alone, because with the
* TIA in the same circuit it took six times as long at slow.
xdacc avdd 0 held vbn vbp low_gain sign mag4 mag3 mag2 mag1 mag0 search trim_dac_coarse
xdac avdd 0 held vbn vbp fine_sign 0 0 0 0 0 0 trim_dac
vheld held 0 {low_trip_point}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* LEVELS
dc vcode 0.25 63.25 1
let code_value = floor(v(code))
let dac_ua = -i(vheld)*1e6
wrdata coarse_dac_levels.dat code_value dac_ua

* SEARCH CELL
alter vcode dc = 32.25
op
set supply = "$&v(avdd)"
set search_off = "$&i(vheld)"
alter vsearch dc = $supply
op
let search_ua = (i(vheld) - $search_off)*1e6
wrdata coarse_search_cell.dat search_ua
.endc
.end
