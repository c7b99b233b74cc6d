.subckt trim_dac_coarse avdd avss in vbn vbp low_gain trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search

* Every cell is a copy of the fine DAC's 2 uA cell (16 units of 0.125 uA over one rppd
* segment), so the bias block's diodes set the LSB at iref / 5 on both sides. The cells
* steer onto an internal bus, and one range switch joins the bus to in, so in carries only
* that switch in the high range.

* STEERING DRIVE
* low_gain enters every enable, so the high range dumps every cell, the half cells and the
* search cell included, and the lines stay loaded as in the low range.
xlg_n lg_n low_gain avdd avss sg13g2_inv_1 ; x1 drive, light load
xlg lg lg_n avdd avss sg13g2_inv_1 ; x1 drive, the range switch gate and 13 enables, no speed needed
xsign_n sign_n trim_sign avdd avss sg13g2_inv_1 ; x1 drive, light load

xnoff0 n_off0 trim_sign lg trim_mag0 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xnoff1 n_off1 trim_sign lg trim_mag1 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xnoff2 n_off2 trim_sign lg trim_mag2 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xnoff3 n_off3 trim_sign lg trim_mag3 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xnoff4 n_off4 trim_sign lg trim_mag4 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xnhoff nh_off trim_sign lg avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnon0 n_on0 n_off0 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon1 n_on1 n_off1 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon2 n_on2 n_off2 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon3 n_on3 n_off3 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon4 n_on4 n_off4 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnhon nh_on nh_off avdd avss sg13g2_inv_1 ; x1 drive, light load

xpon0 p_on0_b sign_n lg trim_mag0 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xpon1 p_on1_b sign_n lg trim_mag1 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xpon2 p_on2_b sign_n lg trim_mag2 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xpon3 p_on3_b sign_n lg trim_mag3 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xpon4 p_on4_b sign_n lg trim_mag4 avdd avss sg13g2_nand3_1 ; x1 drive, light load
xphon ph_on_b sign_n lg avdd avss sg13g2_nand2_1 ; x1 drive, light load
xson s_on_b search lg avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpoff0 p_off0_b p_on0_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff1 p_off1_b p_on1_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff2 p_off2_b p_on2_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff3 p_off3_b p_on3_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff4 p_off4_b p_on4_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xphoff ph_off_b ph_on_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xsoff s_off_b s_on_b avdd avss sg13g2_inv_1 ; x1 drive, light load

* RANGE SWITCH
* L = 0.3 um, because at slow the halo implants raise the threshold of a 0.13 um NMOS and
* it passes 2.5 times less current for the same width.
xrange in lg bus avss sg13_lv_nmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; W/L 53 drops 30 mV for 63 uA sourced at slow, in on the two inner diffusions

* CELL RAILS
* In the high range the cells are cut off at their degeneration, so the coarse DAC draws
* nothing there and the channel's sleep current stays under half of its awake current at
* slow. The gates stay on vbn and vbp, so the lines see the same load in both ranges. Every
* cell conducts in the low range whatever the code, so the rails carry a fixed 64 uA and
* their drop only lowers the LSB by about 1 %.
xsink_off sink_rail lg avss avss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.24p pd=30.08u ps=36.12u ; about 25 ohm at slow, 1.6 mV at 64 uA
xsource_off source_rail lg_n avdd avdd sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.04p pd=78.08u ps=88.48u ; about 40 ohm at slow, 2.6 mV at 64 uA

* BUS HOLD
* In the high range every cell is dumped and the bus would float. A self-biased inverter
* holds it within 25 mV of the TIA's trip point, so the bus brings little charge to in when
* the range switch closes. It is cut off the bus in the low range, where its conductance
* would load in.
xhold_n hold hold avss avss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width at 1 um, 4 uA at fast
xhold_p hold hold avdd avdd sg13_lv_pmos w=0.4u l=1u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; P/N puts the trip within 10 mV of Vm at slow, tt and fast
xhold_sw bus lg_n hold avss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; carries only the bus's leakage

* NMOS SINKS
* A dumped cell drains avdd through its dump switch, which holds the cell's drain one Vgs
* below avdd (0.5 V at slow), so the source stays in saturation and never switches off.

* half LSB, 1 uA, steered to the bus whenever trim_sign is 1
xnh_sw bus nh_on ndh avss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xnh_dump avdd nh_off ndh avss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its bus switch
xnh ndh vbn nsh avss sg13_lv_nmos w=2.4u l=2u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 units
xnh_r nsh sink_rail avss rppd w=0.5u l=320u b=0 ; two 160 um segments in series

* bit 0, 2 uA, one cell
xn0_sw bus n_on0 nd0 avss sg13_lv_nmos w=0.25u l=0.3u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u ; 0.125 um per uA holds the drop near 40 mV at slow
xn0_dump avdd n_off0 nd0 avss sg13_lv_nmos w=0.25u l=0.3u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u ; matches its bus switch
xn0 nd0 vbn ns0 avss sg13_lv_nmos w=4.8u l=2u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 units, the fine DAC's 2 uA cell
xn0_r01 ns0 sink_rail avss rppd w=0.5u l=160u b=0 ; one 2 uA segment, as the fine DAC's bit 3

* bit 1, 4 uA, two cells
xn1_sw bus n_on1 nd1 avss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.125 um per uA
xn1_dump avdd n_off1 nd1 avss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches its bus switch
xn1 nd1 vbn ns1 avss sg13_lv_nmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 units
xn1_r01 ns1 sink_rail avss rppd w=0.5u l=160u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xn1_r02 ns1 sink_rail avss rppd w=0.5u l=160u b=0 ; segment

* bit 2, 8 uA, four cells
xn2_sw bus n_on2 nd2 avss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.125 um per uA
xn2_dump avdd n_off2 nd2 avss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches its bus switch
xn2 nd2 vbn ns2 avss sg13_lv_nmos w=19.2u l=2u ng=64 ad=3.648p as=3.738p pd=43.52u ps=44.72u ; 64 units
xn2_r01 ns2 sink_rail avss rppd w=0.5u l=160u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xn2_r02 ns2 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn2_r03 ns2 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn2_r04 ns2 sink_rail avss rppd w=0.5u l=160u b=0 ; segment

* bit 3, 16 uA, eight cells
xn3_sw bus n_on3 nd3 avss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.125 um per uA
xn3_dump avdd n_off3 nd3 avss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches its bus switch
xn3 nd3 vbn ns3 avss sg13_lv_nmos w=38.4u l=2u ng=128 ad=7.296p as=7.386p pd=87.04u ps=88.24u ; 128 units
xn3_r01 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xn3_r02 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r03 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r04 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r05 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r06 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r07 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn3_r08 ns3 sink_rail avss rppd w=0.5u l=160u b=0 ; segment

* bit 4, 32 uA, sixteen cells
xn4_sw bus n_on4 nd4 avss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 0.125 um per uA
xn4_dump avdd n_off4 nd4 avss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matches its bus switch
xn4 nd4 vbn ns4 avss sg13_lv_nmos w=76.8u l=2u ng=256 ad=14.592p as=14.682p pd=174.08u ps=175.28u ; 256 units
xn4_r01 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xn4_r02 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r03 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r04 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r05 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r06 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r07 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r08 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r09 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r10 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r11 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r12 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r13 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r14 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r15 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment
xn4_r16 ns4 sink_rail avss rppd w=0.5u l=160u b=0 ; segment

* PMOS SOURCES
* The bus switches share one n-well on the bus, so they have no body effect and pass their
* cell current with the cell drain near 0.65 V at slow. A drain sits at most 0.15 V above
* that well, far from conduction. The dumps sit in wells on their cell drains, and no well
* is on in.

* half LSB, 1 uA, steered to the bus whenever trim_sign is 0
xph_sw bus ph_on_b pdh bus sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xph_dump avss ph_off_b pdh pdh sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xph pdh vbp psh avdd sg13_lv_pmos w=2.4u l=1u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 units
xph_r psh source_rail avss rppd w=0.5u l=480u b=0 ; two 240 um segments in series

* bit 0, 2 uA, one cell
xp0_sw bus p_on0_b pd0 bus sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 0.15 um per uA, 0.2 um passes as much as 0.3 um at slow on less gate
xp0_dump avss p_off0_b pd0 pd0 sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xp0 pd0 vbp ps0 avdd sg13_lv_pmos w=4.8u l=1u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 units, the fine DAC's 2 uA cell
xp0_r01 ps0 source_rail avss rppd w=0.5u l=240u b=0 ; one 2 uA segment, as the fine DAC's bit 3

* bit 1, 4 uA, two cells
xp1_sw bus p_on1_b pd1 bus sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 0.15 um per uA
xp1_dump avss p_off1_b pd1 pd1 sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xp1 pd1 vbp ps1 avdd sg13_lv_pmos w=9.6u l=1u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 units
xp1_r01 ps1 source_rail avss rppd w=0.5u l=240u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xp1_r02 ps1 source_rail avss rppd w=0.5u l=240u b=0 ; segment

* bit 2, 8 uA, four cells
xp2_sw bus p_on2_b pd2 bus sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; 0.15 um per uA
xp2_dump avss p_off2_b pd2 pd2 sg13_lv_pmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xp2 pd2 vbp ps2 avdd sg13_lv_pmos w=19.2u l=1u ng=64 ad=3.648p as=3.738p pd=43.52u ps=44.72u ; 64 units
xp2_r01 ps2 source_rail avss rppd w=0.5u l=240u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xp2_r02 ps2 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp2_r03 ps2 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp2_r04 ps2 source_rail avss rppd w=0.5u l=240u b=0 ; segment

* bit 3, 16 uA, eight cells
xp3_sw bus p_on3_b pd3 bus sg13_lv_pmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; 0.15 um per uA
xp3_dump avss p_off3_b pd3 pd3 sg13_lv_pmos w=4.8u l=0.2u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xp3 pd3 vbp ps3 avdd sg13_lv_pmos w=38.4u l=1u ng=128 ad=7.296p as=7.386p pd=87.04u ps=88.24u ; 128 units
xp3_r01 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xp3_r02 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r03 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r04 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r05 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r06 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r07 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp3_r08 ps3 source_rail avss rppd w=0.5u l=240u b=0 ; segment

* bit 4, 32 uA, sixteen cells
xp4_sw bus p_on4_b pd4 bus sg13_lv_pmos w=4.8u l=0.2u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; 0.15 um per uA
xp4_dump avss p_off4_b pd4 pd4 sg13_lv_pmos w=9.6u l=0.2u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; twice its bus switch, a dumped drain stays near 0.6 V at slow
xp4 pd4 vbp ps4 avdd sg13_lv_pmos w=76.8u l=1u ng=256 ad=14.592p as=14.682p pd=174.08u ps=175.28u ; 256 units
xp4_r01 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; one 2 uA segment a cell, as the fine DAC's bit 3
xp4_r02 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r03 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r04 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r05 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r06 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r07 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r08 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r09 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r10 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r11 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r12 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r13 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r14 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r15 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment
xp4_r16 ps4 source_rail avss rppd w=0.5u l=240u b=0 ; segment

* SEARCH CELL
* 1 uA, half an LSB, as the fine DAC's search cell is half of its LSB
xsc_sw bus s_on_b pd_s bus sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xsc_dump avss s_off_b pd_s pd_s sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the half LSB cell's
xsc pd_s vbp ps_s avdd sg13_lv_pmos w=2.4u l=1u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 units, as the half LSB cell
xsc_r ps_s source_rail avss rppd w=0.5u l=480u b=0 ; two 240 um segments in series

* WIRE LOAD ESTIMATES
xcw_in in avss cparasitic c=5f ; range switch to the core's in
xcw_bus bus avss cparasitic c=8f ; along the row of 13 bus switches
xcw_well bus avss cparasitic c=6f ; the bus switches' n-well, 9.6 um of PMOS as in the fine DAC
xcw_nd0 nd0 avss cparasitic c=3f ; cell drains to the switch row, about 1 fF a cell
xcw_nd1 nd1 avss cparasitic c=4f
xcw_nd2 nd2 avss cparasitic c=6f
xcw_nd3 nd3 avss cparasitic c=10f
xcw_nd4 nd4 avss cparasitic c=18f
xcw_pd0 pd0 avss cparasitic c=3f
xcw_pd1 pd1 avss cparasitic c=4f
xcw_pd2 pd2 avss cparasitic c=6f
xcw_pd3 pd3 avss cparasitic c=10f
xcw_pd4 pd4 avss cparasitic c=18f
xcw_vbn vbn avss cparasitic c=80f ; gate line along 504 sink fingers
xcw_vbp vbp avss cparasitic c=80f ; gate line along 512 source fingers

.ends trim_dac_coarse
