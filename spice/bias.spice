.subckt bias avdd avss iref vbn vbp clb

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

* CLAMP BIAS
* The core's clamp diode takes this sink from its gate node. It copies iref through a
* DAC source, as the comparator's tail does, and holds over process and temperature,
* where a sink gated from avdd lost 40 % of its current at ss, 1.08 V, 105 C.
xcr cbd vbp crs avdd sg13_lv_pmos w=4.8u l=1u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 DAC units, 2 uA
xcr_r crs avdd avss rppd w=0.5u l=240u b=0 ; one 2 uA DAC segment
xcd cbd cbd avss avss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2 uA diode, long for an exact ratio
xcb clb cbd avss avss sg13_lv_nmos w=25u l=2u ng=25 ad=4.76p as=5.1p pd=35.04u ps=35.64u ; 25 diode units, 50 uA, where 40 uA let in pass avdd at 2 mA in sleep at slow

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
