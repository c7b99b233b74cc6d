.subckt comparator avdd avss out ref vbp cmp

* TAIL BIAS
* The tail keeps only about 0.16 V at slow, too little for a copy of the DAC's
* degenerated unit, so vbp drives a 16-unit replica of the DAC source instead.
* Its 2 uA is mirrored into a plain diode at the tail's length, 20 times over.
xrep nbias vbp reps avdd sg13_lv_pmos w=4.8u l=1u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 DAC units, 2 uA
xrep_r reps avdd avss rppd w=0.5u l=240u b=0 ; one 2 uA DAC segment
xnb nbias nbias avss avss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 uA diode, long for an exact 1:2
xnm ptail nbias avss avss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; twice the diode, 4 uA
xpt ptail ptail avdd avdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; tenth of the tail
xtail tail ptail avdd avdd sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; 40 uA, W/L 100 keeps it saturated with 0.16 V at slow

* INPUT PAIR
* n-wells on the tail node, so the pair has no body effect
xin1 diode out tail tail sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; W/L 200 keeps the pair in weak inversion at slow
xin2 outp ref tail tail sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; matches xin1
xld1 diode diode avss avss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load, strong inversion for low offset
xld2 outp diode avss avss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xld1

* OUTPUT INVERTER
xinvp cmp outp avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 2:1 trips near outp's balanced level
xinvn cmp outp avss avss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 1 um keeps the current at the trip near 2 uA

* WIRE LOAD ESTIMATES
xcw_tail tail avss cparasitic c=5f ; common source of the split pair
xcw_outp outp avss cparasitic c=3f
xcw_cmp cmp avss cparasitic c=3f

.ends comparator
