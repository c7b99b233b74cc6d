.subckt bias avdd avss iref vbn vbp

* Both diodes are 80-finger copies of the trim DAC's 0.125 uA unit with five
* 2 uA degeneration segments in parallel, so the DAC's LSB is iref / 40 on
* both sides at every corner.

* NMOS REFERENCE
xnd iref iref nds avss sg13_lv_nmos w=24u l=2u ng=80 ad=4.56p as=4.65p pd=54.4u ps=55.6u ; 80 DAC units carry iref
xnd_ra nds avss avss rppd w=0.5u l=160u b=0 ; five 2 uA segments, as in the DAC
xnd_rb nds avss avss rppd w=0.5u l=160u b=0 ; segment
xnd_rc nds avss avss rppd w=0.5u l=160u b=0 ; segment
xnd_rd nds avss avss rppd w=0.5u l=160u b=0 ; segment
xnd_re nds avss avss rppd w=0.5u l=160u b=0 ; segment

* PMOS REFERENCE
xnm pgate iref nms avss sg13_lv_nmos w=24u l=2u ng=80 ad=4.56p as=4.65p pd=54.4u ps=55.6u ; 1:1 copy of the NMOS diode
xnm_ra nms avss avss rppd w=0.5u l=160u b=0 ; segment
xnm_rb nms avss avss rppd w=0.5u l=160u b=0 ; segment
xnm_rc nms avss avss rppd w=0.5u l=160u b=0 ; segment
xnm_rd nms avss avss rppd w=0.5u l=160u b=0 ; segment
xnm_re nms avss avss rppd w=0.5u l=160u b=0 ; segment
xpd pgate pgate pds avdd sg13_lv_pmos w=24u l=1u ng=80 ad=4.56p as=4.65p pd=54.4u ps=55.6u ; 80 DAC units carry 10 uA
xpd_ra pds avdd avss rppd w=0.5u l=240u b=0 ; five 2 uA segments, as in the DAC
xpd_rb pds avdd avss rppd w=0.5u l=240u b=0 ; segment
xpd_rc pds avdd avss rppd w=0.5u l=240u b=0 ; segment
xpd_rd pds avdd avss rppd w=0.5u l=240u b=0 ; segment
xpd_re pds avdd avss rppd w=0.5u l=240u b=0 ; segment

* LINE FILTERS
* The diodes' noise reaches the DAC output scaled by the DAC's share of their
* 80 units, so each line has an RC filter with its pole at a few MHz.
xrn iref vbn avss rppd w=1u l=20u b=0 ; 5 kOhm, isolates the line from the diode's drain
xcn vbn avss cap_cmim w=25u l=25u ; 0.94 pF to avss
xrp pgate vbp avss rppd w=1u l=20u b=0 ; 5 kOhm, isolates the line from the diode's drain
xcp avdd vbp cap_cmim w=25u l=25u ; 0.94 pF to avdd, so supply steps leave the sources' Vgs alone

* WIRE LOAD ESTIMATES
xcw_pgate pgate avss cparasitic c=5f ; between the two diodes

.ends bias
