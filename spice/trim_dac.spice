.subckt trim_dac avdd avss in vbn vbp trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 search

* Every cell is a whole number of 0.125 uA units (0.3 um fingers) over rppd
* degeneration built from 2 uA segments, and the bias block's diodes use the same
* unit and segment, so each cell copies the diode at every corner. rppd is used
* rather than a triode MOS because a triode stack's gate capacitance shorts the
* degeneration above about 1 MHz, which nearly doubles the noise from 1 to 80 MHz.

* STEERING DRIVE
xsign_n sign_n trim_sign avdd avss sg13g2_inv_1 ; x1 drive, light load
xsign_b sign_b sign_n avdd avss sg13g2_inv_1 ; x1 drive, light load
xsearch_n search_n search avdd avss sg13g2_inv_1 ; x1 drive, light load
xsearch_b search_b search_n avdd avss sg13g2_inv_1 ; x1 drive, light load

xnoff0 n_off0 trim_sign trim_mag0 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnoff1 n_off1 trim_sign trim_mag1 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnoff2 n_off2 trim_sign trim_mag2 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnoff3 n_off3 trim_sign trim_mag3 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnoff4 n_off4 trim_sign trim_mag4 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xnon0 n_on0 n_off0 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon1 n_on1 n_off1 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon2 n_on2 n_off2 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon3 n_on3 n_off3 avdd avss sg13g2_inv_1 ; x1 drive, light load
xnon4 n_on4 n_off4 avdd avss sg13g2_inv_1 ; x1 drive, light load

xpon0 p_on0_b sign_n trim_mag0 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpon1 p_on1_b sign_n trim_mag1 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpon2 p_on2_b sign_n trim_mag2 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpon3 p_on3_b sign_n trim_mag3 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpon4 p_on4_b sign_n trim_mag4 avdd avss sg13g2_nand2_1 ; x1 drive, light load
xpoff0 p_off0_b p_on0_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff1 p_off1_b p_on1_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff2 p_off2_b p_on2_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff3 p_off3_b p_on3_b avdd avss sg13g2_inv_1 ; x1 drive, light load
xpoff4 p_off4_b p_on4_b avdd avss sg13g2_inv_1 ; x1 drive, light load

* NMOS SINKS
* A dumped cell drains avdd through its dump switch, which holds the cell's drain
* one Vgs below avdd, so the source stays in saturation and never switches off.

* half LSB, steered to in whenever trim_sign is 1
xnh_sw in sign_b nd_h avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xnh_dump avdd sign_n nd_h avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its in switch
xnh nd_h vbn ns_h avss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one 0.3/2 unit, long for output resistance
xnh_r ns_h avss avss rppd w=0.5u l=2560u b=0 ; 16 segments of 160 um in series

* bit 0, 0.25 uA
xn0_sw in n_on0 nd0 avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 0.3 um per uA holds the drop near 50 mV at slow
xn0_dump avdd n_off0 nd0 avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its in switch
xn0 nd0 vbn ns0 avss sg13_lv_nmos w=0.6u l=2u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; 2 units
xn0_r ns0 avss avss rppd w=0.5u l=1280u b=0 ; 8 segments of 160 um in series

* bit 1, 0.5 uA
xn1_sw in n_on1 nd1 avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 0.3 um per uA holds the drop near 50 mV at slow
xn1_dump avdd n_off1 nd1 avss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its in switch
xn1 nd1 vbn ns1 avss sg13_lv_nmos w=1.2u l=2u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; 4 units
xn1_r ns1 avss avss rppd w=0.5u l=640u b=0 ; 4 segments of 160 um in series

* bit 2, 1 uA
xn2_sw in n_on2 nd2 avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 0.3 um per uA holds the drop near 50 mV at slow
xn2_dump avdd n_off2 nd2 avss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches its in switch
xn2 nd2 vbn ns2 avss sg13_lv_nmos w=2.4u l=2u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 units
xn2_r ns2 avss avss rppd w=0.5u l=320u b=0 ; 2 segments of 160 um in series

* bit 3, 2 uA
xn3_sw in n_on3 nd3 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 0.3 um per uA holds the drop near 50 mV at slow
xn3_dump avdd n_off3 nd3 avss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; matches its in switch
xn3 nd3 vbn ns3 avss sg13_lv_nmos w=4.8u l=2u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 units
xn3_r ns3 avss avss rppd w=0.5u l=160u b=0 ; one 2 uA segment

* bit 4, 4 uA
xn4_sw in n_on4 nd4 avss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; 0.3 um per uA holds the drop near 50 mV at slow
xn4_dump avdd n_off4 nd4 avss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; matches its in switch
xn4 nd4 vbn ns4 avss sg13_lv_nmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 units
xn4_ra ns4 avss avss rppd w=0.5u l=160u b=0 ; two 2 uA segments in parallel
xn4_rb ns4 avss avss rppd w=0.5u l=160u b=0 ; second segment

* PMOS SOURCES
* The switch to in sits in an n-well tied to in, and the dump switch in one tied
* to the cell drain. Neither has body effect, so a switch needs about 0.55 V of Vsg
* at slow instead of 0.7 V, and the 0.15 V saved keeps the source in saturation.
* No well on in is ever below in: a dumped cell's drain falls 0.3 V below in at
* fast, and a well on the drain would forward-bias the junction at in.

* half LSB, steered to in whenever trim_sign is 0
xph_sw in sign_b pd_h in sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 0.15 um per unit, minimum width
xph_dump avss sign_n pd_h pd_h sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its in switch
xph pd_h vbp ps_h avdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one 0.3/1 unit, saturates in the 0.27 V left at slow
xph_r ps_h avdd avss rppd w=0.5u l=3840u b=0 ; 16 segments of 240 um in series

* bit 0, 0.25 uA
xp0_sw in p_on0_b pd0 in sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 0.15 um per unit keeps Vsg near 0.55 V at slow
xp0_dump avss p_off0_b pd0 pd0 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches its in switch
xp0 pd0 vbp ps0 avdd sg13_lv_pmos w=0.6u l=1u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; 2 units
xp0_r ps0 avdd avss rppd w=0.5u l=1920u b=0 ; 8 segments of 240 um in series

* bit 1, 0.5 uA
xp1_sw in p_on1_b pd1 in sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 0.15 um per unit keeps Vsg near 0.55 V at slow
xp1_dump avss p_off1_b pd1 pd1 sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; matches its in switch
xp1 pd1 vbp ps1 avdd sg13_lv_pmos w=1.2u l=1u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; 4 units
xp1_r ps1 avdd avss rppd w=0.5u l=960u b=0 ; 4 segments of 240 um in series

* bit 2, 1 uA
xp2_sw in p_on2_b pd2 in sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; 0.15 um per unit keeps Vsg near 0.55 V at slow
xp2_dump avss p_off2_b pd2 pd2 sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; matches its in switch
xp2 pd2 vbp ps2 avdd sg13_lv_pmos w=2.4u l=1u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 units
xp2_r ps2 avdd avss rppd w=0.5u l=480u b=0 ; 2 segments of 240 um in series

* bit 3, 2 uA
xp3_sw in p_on3_b pd3 in sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u ; 0.15 um per unit keeps Vsg near 0.55 V at slow
xp3_dump avss p_off3_b pd3 pd3 sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u ; matches its in switch
xp3 pd3 vbp ps3 avdd sg13_lv_pmos w=4.8u l=1u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 units
xp3_r ps3 avdd avss rppd w=0.5u l=240u b=0 ; one 2 uA segment

* bit 4, 4 uA
xp4_sw in p_on4_b pd4 in sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; 0.15 um per unit keeps Vsg near 0.55 V at slow
xp4_dump avss p_off4_b pd4 pd4 sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; matches its in switch
xp4 pd4 vbp ps4 avdd sg13_lv_pmos w=9.6u l=1u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 units
xp4_ra ps4 avdd avss rppd w=0.5u l=240u b=0 ; two 2 uA segments in parallel
xp4_rb ps4 avdd avss rppd w=0.5u l=240u b=0 ; second segment

* SEARCH CELL
xsc_sw in search_n pd_s in sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 0.15 um per unit, minimum width
xsc_dump avss search_b pd_s pd_s sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matches its in switch
xsc pd_s vbp ps_s avdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one unit, as the half LSB cell
xsc_r ps_s avdd avss rppd w=0.5u l=3840u b=0 ; 16 segments of 240 um in series

* WIRE LOAD ESTIMATES
xcw_in in avss cparasitic c=15f ; output bus along both arrays
xcw_well in avss cparasitic c=6f ; seven switch n-wells on in, about 60 um2 and 40 um of edge
xcw_vbn vbn avss cparasitic c=20f ; gate line along the sink array
xcw_vbp vbp avss cparasitic c=20f ; gate line along the source array

.ends trim_dac
