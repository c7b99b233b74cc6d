.subckt tia_core avdd avss in out fb ref awake low_gain clg

* A1, INPUT STAGE
xmn1 n1 in vss1 avss sg13_lv_nmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; four A1 units of 4u, gm for noise at Cin under 1 pF
xmp1 n1 in vdd1 avdd sg13_lv_pmos w=32u l=0.3u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; P/N = 2 puts Vm near 0.47 V at slow
xmn1l n1 n1 vss1 avss sg13_lv_nmos w=6u l=0.3u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; diode load, four replica load units, a1 near 3 keeps the n1 pole above 5x crossover at slow
xmp1l n1 n1 vdd1 avdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; diode load, same P/N so n1 sits at Vm
xmh1 vdd1 pwr_b avdd avdd sg13_lv_pmos w=42u l=0.13u ng=12 ad=7.98p as=9.03p pd=46.56u ps=54.16u ; 2u per um of stage Wn, about 15 mV drop at tt, four replica header units
xmf1 vss1 pwr avss avss sg13_lv_nmos w=21u l=0.13u ng=8 ad=3.99p as=4.7775p pd=24.04u ps=29.89u ; half the header width at twice the mobility, four replica footer units
* In sleep each virtual rail is driven to the far supply, so the charge left on vdd1 and
* vss1 drains into the supplies and not through n1 into in, and every device is off.
xmk1 vdd1 pwr_b avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; empties vdd1 in sleep, about 0.2 ns for its 0.15 pF
xmk1p vss1 pwr avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; lifts vss1 to avdd in sleep, P/N = 2

* A2
xmn2 n2 n1 vss2 avss sg13_lv_nmos w=12u l=0.3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u ; a2 = 3, sized for the n2 pole at slow
xmp2 n2 n1 vdd2 avdd sg13_lv_pmos w=24u l=0.3u ng=5 ad=5.28p as=5.28p pd=31u ps=31u ; P/N = 2 as in every stage
xmn2l n2 n2 vss2 avss sg13_lv_nmos w=3.5u l=0.3u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u ; diode load, a2 = 3.4 holds 140 MHz at fast with the 1 pF input
xmp2l n2 n2 vdd2 avdd sg13_lv_pmos w=7u l=0.3u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u ; diode load, P/N = 2
xmh2 vdd2 pwr_b avdd avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; header and footer at A1 current density
xmf2 vss2 pwr avss avss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; half the header width
xmk2 vdd2 pwr_b avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; empties vdd2 in sleep, as xmk1
xmk2p vss2 pwr avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; lifts vss2 to avdd in sleep, as xmk1p

* A3, HOLDS THE INPUT IN SLEEP
xmn3 out n2 vss3 avss sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; a3 = 2, drives Rf and the comparator
xmp3 out n2 vdd3 avdd sg13_lv_pmos w=12u l=0.3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u ; P/N = 2
* A3's diode load is cut off in the low range, where A3 alone closes the loop. Its loop
* gain there rises from 1.8 to 20 or more, and A3 carries the coarse DAC's standing current
* through Rf2 with in 56 mV below the trip point at thr = 24 at slow. With the load on, in
* fell 90 mV there, and a 5 ns pulse needed 7.6 uA more than thr x 2 uA to slew it back.
* The gates are switched, not the sources, so no switch carries the load's current.
xmn3l out gn3 vss3 avss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; diode load in the high range, half the input
xmp3l out gp3 vdd3 avdd sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; diode load in the high range, P/N = 2
xmn3g out lg_b gn3 avss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; gate switch, carries only the gate's charge
xmn3gp out lg gn3 avdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; PMOS half, at 2u each the gates lagged out at slow and the 5 ns threshold rose 0.25 uA
xmp3g out lg_b gp3 avss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; gate switch, as xmn3g
xmp3gp out lg gp3 avdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; PMOS half, as xmn3gp
xmn3o gn3 lg avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the NMOS load off in the low range
xmp3o gp3 lg_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the PMOS load off in the low range
xmh3 vdd3 avss avdd avdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u ; always on, copies A1 drop so Vm3 = Vm1
xmf3 vss3 avdd avss avss sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u ; always on, as above

* REPLICA
xmnr ref ref vssr avss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one A1 unit, input tied to output
xmpr ref ref vddr avdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; P/N = 2
xmnrl ref ref vssr avss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one unit of the A1 load, 1.25u fingers gave A0 = 15 at slow
xmprl ref ref vddr avdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; P/N = 2
xmhr vddr avss avdd avdd sg13_lv_pmos w=10.5u l=0.13u ng=3 ad=2.52p as=2.52p pd=15.44u ps=15.44u ; always on, A1 current density
xmfr vssr avdd avss avss sg13_lv_nmos w=5.25u l=0.13u ng=2 ad=0.9975p as=1.785p pd=6.01u ps=11.86u ; always on, A1 current density

* FEEDBACK RESISTOR
* fb is tied to out in the channel. It is a pin of its own so the loop bench can inject in series.
xrf fb in avss rppd w=1u l=77u b=0 ; 20 kOhm at 260 ohm/sq, w = 1u for matching

* INPUT CLAMP
* A strong return saturates A3 and drives in up. The clamp PMOS takes the current from
* in to avss before in passes avdd. Its n-well is on avdd, so no junction on in is
* forward-biased while in <= avdd. Its onset (the in voltage at which it draws 1 uA)
* sits 0.28 V above Vm at every corner, above the low range's swing at in.
* The gate is one diode Vgs below avdd, so at in = avdd the clamp copies the diode
* current about 60 times. A gate at a fixed shift below Vm does not hold the onset: for
* Vm + 0.3 V it must sit 0.13 V below Vm at slow and 0.19 V above it at fast.
* The diode's 40 uA comes from the bias block, a copy of iref, because a sink gated
* from avdd fell to 26 uA at ss, 1.08 V, 105 C and let in pass avdd at 2 mA.
xmcl in clg avss avdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; 2.4 mA at in = avdd at slow, 56 fF on in, in on the 10 inner diffusions
xmcd clg clg avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the clamp's L so both track, 2u holds the onset's Vt mismatch near 8 mV
xccl avdd clg cap_cmim w=25u l=25u ; 0.94 pF, the swing of in lifts clg by under 30 mV through Cgs

* overload recovery
* After a strong return in sits at the clamp level on about 1 pF, and Rf alone takes
* 10 ns to drain it. xmcr conducts from in to out once A2 and A3 saturate (n2 high, out
* low) and drains it in about 2 ns. Its Vgs is n2 - out, near zero in the dark, so it
* leaks under 1 nA there and about 1 % of a 6 uA input at fast.
xmcr in n2 out avss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; 6u brings in back to Vm + 60 mV 2.3 ns after the light at slow, in on the middle diffusion

* SLEEP BYPASS
xms1n in byp n1 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum switch, little capacitance on in
xms1p in byp_b n1 avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PMOS half, both halves conduct at Vm
xms2n n1 byp n2 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as S1, n2 carries no current in sleep
xms2p n1 byp_b n2 avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PMOS half of S2

* SWITCH DRIVER
* pwr turns on at once and off late, byp turns on at once and off late, so the
* stages are powered before the bypass opens and bypassed before they lose power.
* input NAND, awake and the high range
* The low range is the sleep configuration, so the stages are powered only when
* awake is high and low_gain is low.
xni0 aw_b awake nand_i avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series NMOS doubled, one kit-buffer load
xni0r nand_i lg_b avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xni0
xpi0 aw_b awake avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; parallel PMOS, one unit
xpi0r aw_b lg_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xpi0
xni1 aw aw_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; second buffer stage, drives the delay line and both gates
xpi1 aw aw_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; P/N = 2

* delay line
xnd1 d1 aw avss avss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L, the four stages give 1.7 to 2.2 ns of overlap over the corners
xpd1 d1 aw avdd avdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; P/N = 2, long L as the NMOS
xnd2 d2 d1 avss avss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the first stage
xpd2 d2 d1 avdd avdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the first stage
xnd3 d3 d2 avss avss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the first stage
xpd3 d3 d2 avdd avdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the first stage
xnd4 aw_d d3 avss avss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the first stage
xpd4 aw_d d3 avdd avdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the first stage

* power enable, aw OR aw_d
* The footer gates (pwr) and the header gates (pwr_b) must move together: with the
* bypasses closed, a footer that opens before its header lets the powered PMOS pull
* n1 and n2 up and kicks out and ref. Both paths from off have two delays, an inverter
* and a transmission gate on one side, two inverters on the other.
xnor1 off aw avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR, no speed needed
xnor2 off aw_d avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xnor1
xpor1 off aw nor_m avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series PMOS, four times the NMOS
xpor2 nor_m aw_d avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xpor1
xnh1 off_b off avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; header path, first inverter
xph1 off_b off avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; P/N = 2
xnt off_t avdd off avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; footer path, always-on gate in place of an inverter delay
xpt off_t avss off avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; PMOS half of the gate
xnp1 pwr off_t avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 37u of footer gates in about 0.2 ns
xpp1 pwr off_t avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; P/N = 2
xnp2 pwr_b off_b avss avss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice xnp1 for twice the gate load, same ramp
xpp2 pwr_b off_b avdd avdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; P/N = 2

* bypass enable, NOT (aw AND aw_d)
xnan1 byp aw nand_m avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NAND, series NMOS doubled
xnan2 nand_m aw_d avss avss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xnan1
xpan1 byp aw avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; parallel PMOS, one unit
xpan2 byp aw_d avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xpan1
xnb1 byp_b byp avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; four minimum switch gates
xpb1 byp_b byp avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; P/N = 2

* RANGE SELECT
xnl0 lg_b low_gain avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives lg_b, about 60 fF of switch gates and wire
xpl0 lg_b low_gain avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; P/N = 2
xnl1 lg lg_b avss avss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives lg, about 120 fF of switch gates and wire
xpl1 lg lg_b avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; P/N = 2

* LOW RANGE FEEDBACK
* Rf2 in parallel with Rf sets the low range's transimpedance. The switch sits at the in end,
* where the voltage stays at the trip point: at the fb end out rises up to 0.15 V above it
* with the threshold's standing imbalance, and there a 16u NMOS reached 15 kOhm at slow.
* Its 12u add about 8 fF at in in the high range.
xmrs in lg fb2 avss sg13_lv_nmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; W/L 40, 300 to 600 ohm at the trip point, in on the inner strips
xrf2 fb fb2 avss rppd w=1u l=13u b=0 ; 3.3 kOhm, 66.5 to 67.9 dBOhm with A3's loop gain of 20 or more

* low range signal path
* In the low range A3's gate is driven from in directly. The sleep bypasses, two minimum
* switches in series through n1, are too slow for the low range's bandwidth.
xms3 in lg n2 avss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; its thermal noise on Cin sets most of the noise at slow: 46 nA with 12u, 49 nA with 8u, in on the inner strips

* SUPPLY CANCELLATION
* in follows the trip point, about 0.43 of any avdd move, so the photodiode's charge
* would flow through Rf. This capacitor supplies most of it from avdd. PLUS is the MIM
* top plate (TopMetal1 through Vmim) on in, and MINUS the Metal5 bottom plate on avdd,
* because the bottom plate carries the larger parasitic to the substrate.
* It adds 0.3 pF to the input capacitance. With A2 at a gain of 3, 0.32 pF here took the
* 5 ns pulse threshold at thr = 24 to 0.7 uA above thr x 0.25 uA, so A2 runs at 3.4.
xccan in canb cap_cmim w=14u l=14u ; 0.30 pF, k / (1 - k) of the grounded charge at in with its extracted wiring, 0.17 V/V at 30 MHz at fast

* The capacitor is switched out in the low range, where Rf2 already divides the supply
* error and the 0.3 pF would set the input pole near 70 MHz. Its bottom plate then floats
* with the switch off.
xmcan canb lg avdd avdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=13.8u ps=20.1u ; about 150 ohm, keeps the plate's pole above 3 GHz

.ends tia_core
