.subckt lodtrim_cal_cosim dvdd clk rst_n cal_en sleep low_gain thr4 thr3 thr2 thr1 thr0 cmp
+ trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search awake range_low det_en cal_done
* The including deck defines .param dvdd and the d_cosim model lodtrim_cal_vvp, which
* runs build/lodtrim_cal.vvp (top module lodtrim_cal_cosim).

* INPUTS
ainputs [clk rst_n cal_en sleep low_gain thr4 thr3 thr2 thr1 thr0 cmp]
+ [clk_d rst_n_d cal_en_d sleep_d low_gain_d thr4_d thr3_d thr2_d thr1_d thr0_d cmp_d] lodtrim_cal_adc

* LOGIC
* Icarus takes the first node of each vector as its MSB: clk is in_vector[10], cal_done out_vector[0].
alogic [clk_d rst_n_d cal_en_d sleep_d low_gain_d thr4_d thr3_d thr2_d thr1_d thr0_d cmp_d]
+ [trim_sign_d trim_mag4_d trim_mag3_d trim_mag2_d trim_mag1_d trim_mag0_d search_d awake_d range_low_d det_en_d cal_done_d]
+ lodtrim_cal_vvp

* OUTPUTS
aoutputs [trim_sign_d trim_mag4_d trim_mag3_d trim_mag2_d trim_mag1_d trim_mag0_d search_d awake_d range_low_d det_en_d cal_done_d]
+ [trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search awake range_low det_en cal_done] lodtrim_cal_dac

* BRIDGES
* Inputs switch 50 ps after crossing dvdd/2 and outputs ramp in 100 ps. d_cosim adds
* its own output delay, 1 ns unless the deck's model sets delay.
* One threshold at mid-rail, so a cmp that rests near dvdd/2 still reads as 0 or 1, never unknown.
.model lodtrim_cal_adc adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p)
.model lodtrim_cal_dac dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

.ends lodtrim_cal_cosim
