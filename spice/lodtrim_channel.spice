.subckt lodtrim_channel avdd avss dvdd dvss in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2
+ trim_mag1 trim_mag0 search awake low_gain det_en cmp det

* ANALOG BLOCKS
xtia avdd avss in out out ref awake_a lg_a clb tia_core
xdac avdd avss in vbn vbp fsign_a fmag4_a fmag3_a fmag2_a fmag1_a fmag0_a fsearch_a trim_dac
xdacc avdd avss in vbn vbp lg_a sign_a mag4_a mag3_a mag2_a mag1_a mag0_a search_a trim_dac_coarse
xcmp avdd avss out ref vbp cmp_a comparator
xbias avdd avss iref vbn vbp clb bias

* LOGIC BOUNDARY
* The smallest kit cells are enough where one drives a few gates inside one block.
* fine DAC, held at code 32 (sign 1, magnitude 0, no search) in the low range
xfsign fsign_a trim_sign low_gain dvdd dvss sg13g2_or2_1
xfmag4 fmag4_a low_gain trim_mag4 dvdd dvss sg13g2_nor2b_1
xfmag3 fmag3_a low_gain trim_mag3 dvdd dvss sg13g2_nor2b_1
xfmag2 fmag2_a low_gain trim_mag2 dvdd dvss sg13g2_nor2b_1
xfmag1 fmag1_a low_gain trim_mag1 dvdd dvss sg13g2_nor2b_1
xfmag0 fmag0_a low_gain trim_mag0 dvdd dvss sg13g2_nor2b_1
xfsearch fsearch_a low_gain search dvdd dvss sg13g2_nor2b_1
* coarse DAC, which dumps its cells itself in the high range
xbsign sign_a trim_sign dvdd dvss sg13g2_buf_1
xbmag4 mag4_a trim_mag4 dvdd dvss sg13g2_buf_1
xbmag3 mag3_a trim_mag3 dvdd dvss sg13g2_buf_1
xbmag2 mag2_a trim_mag2 dvdd dvss sg13g2_buf_1
xbmag1 mag1_a trim_mag1 dvdd dvss sg13g2_buf_1
xbmag0 mag0_a trim_mag0 dvdd dvss sg13g2_buf_1
xbsearch search_a search dvdd dvss sg13g2_buf_1
xbawake awake_a awake dvdd dvss sg13g2_buf_2 ; drives the switch driver and its wire
xblg lg_a low_gain dvdd dvss sg13g2_buf_2 ; the core's range select and the coarse DAC's
xbcmp cmp cmp_a dvdd dvss sg13g2_buf_1
xdet det cmp det_en dvdd dvss sg13g2_and2_1 ; det masked across sleep and wake

* WIRE LOAD ESTIMATES
* The core's own wiring comes from its extraction. These are the routes outside it.
xcw_in in avss cparasitic c=20f ; photodiode route to the core
xcw_out out avss cparasitic c=10f ; out to the comparator and the probe
xcw_iref iref avss cparasitic c=20f
xcw_vbn vbn avss cparasitic c=30f ; bias lines run along the DAC array
xcw_vbp vbp avss cparasitic c=30f
xcw_clb clb avss cparasitic c=20f ; bias block to the clamp's diode
xcw_lg lg_a avss cparasitic c=10f ; range select to the core and the coarse DAC
xcw_cmp cmp_a avss cparasitic c=5f

.ends lodtrim_channel
