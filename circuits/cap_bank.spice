.subckt cap_bank top b5 b4 b3 b2 b1 b0 vdd_lo vss

* FIXED SECTION
* 32 x 5.47 pF gives 175.1 pF. Drawn, the bottom plates and wiring add about 5 pF to C(0), so the
* bank spans about 3.0:1 and reaches both ends of the untrimmed pole with a code to spare.
xcf0 top vss cap_cmim w=60.4u l=60.4u
xcf1 top vss cap_cmim w=60.4u l=60.4u
xcf2 top vss cap_cmim w=60.4u l=60.4u
xcf3 top vss cap_cmim w=60.4u l=60.4u
xcf4 top vss cap_cmim w=60.4u l=60.4u
xcf5 top vss cap_cmim w=60.4u l=60.4u
xcf6 top vss cap_cmim w=60.4u l=60.4u
xcf7 top vss cap_cmim w=60.4u l=60.4u
xcf8 top vss cap_cmim w=60.4u l=60.4u
xcf9 top vss cap_cmim w=60.4u l=60.4u
xcf10 top vss cap_cmim w=60.4u l=60.4u
xcf11 top vss cap_cmim w=60.4u l=60.4u
xcf12 top vss cap_cmim w=60.4u l=60.4u
xcf13 top vss cap_cmim w=60.4u l=60.4u
xcf14 top vss cap_cmim w=60.4u l=60.4u
xcf15 top vss cap_cmim w=60.4u l=60.4u
xcf16 top vss cap_cmim w=60.4u l=60.4u
xcf17 top vss cap_cmim w=60.4u l=60.4u
xcf18 top vss cap_cmim w=60.4u l=60.4u
xcf19 top vss cap_cmim w=60.4u l=60.4u
xcf20 top vss cap_cmim w=60.4u l=60.4u
xcf21 top vss cap_cmim w=60.4u l=60.4u
xcf22 top vss cap_cmim w=60.4u l=60.4u
xcf23 top vss cap_cmim w=60.4u l=60.4u
xcf24 top vss cap_cmim w=60.4u l=60.4u
xcf25 top vss cap_cmim w=60.4u l=60.4u
xcf26 top vss cap_cmim w=60.4u l=60.4u
xcf27 top vss cap_cmim w=60.4u l=60.4u
xcf28 top vss cap_cmim w=60.4u l=60.4u
xcf29 top vss cap_cmim w=60.4u l=60.4u
xcf30 top vss cap_cmim w=60.4u l=60.4u
xcf31 top vss cap_cmim w=60.4u l=60.4u

* CODE RECEIVERS
* minimum inverter, then a 1 um buffer that settles within a code step
xip5 nb5 b5 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin5 nb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp5 g5 nb5 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn5 g5 nb5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip4 nb4 b4 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin4 nb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp4 g4 nb4 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn4 g4 nb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip3 nb3 b3 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin3 nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp3 g3 nb3 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn3 g3 nb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip2 nb2 b2 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2 g2 nb2 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 g2 nb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 nb1 b1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 g1 nb1 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn1 g1 nb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip0 nb0 b0 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp0 g0 nb0 vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn0 g0 nb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIT 5, 32 UNITS
* 5.74 pF units, a 5 um switch finger for each, so Ron C stays 0.71 ns in every bit
xc5_0 top bot5 cap_cmim w=61.8u l=61.8u
xc5_1 top bot5 cap_cmim w=61.8u l=61.8u
xc5_2 top bot5 cap_cmim w=61.8u l=61.8u
xc5_3 top bot5 cap_cmim w=61.8u l=61.8u
xc5_4 top bot5 cap_cmim w=61.8u l=61.8u
xc5_5 top bot5 cap_cmim w=61.8u l=61.8u
xc5_6 top bot5 cap_cmim w=61.8u l=61.8u
xc5_7 top bot5 cap_cmim w=61.8u l=61.8u
xc5_8 top bot5 cap_cmim w=61.8u l=61.8u
xc5_9 top bot5 cap_cmim w=61.8u l=61.8u
xc5_10 top bot5 cap_cmim w=61.8u l=61.8u
xc5_11 top bot5 cap_cmim w=61.8u l=61.8u
xc5_12 top bot5 cap_cmim w=61.8u l=61.8u
xc5_13 top bot5 cap_cmim w=61.8u l=61.8u
xc5_14 top bot5 cap_cmim w=61.8u l=61.8u
xc5_15 top bot5 cap_cmim w=61.8u l=61.8u
xc5_16 top bot5 cap_cmim w=61.8u l=61.8u
xc5_17 top bot5 cap_cmim w=61.8u l=61.8u
xc5_18 top bot5 cap_cmim w=61.8u l=61.8u
xc5_19 top bot5 cap_cmim w=61.8u l=61.8u
xc5_20 top bot5 cap_cmim w=61.8u l=61.8u
xc5_21 top bot5 cap_cmim w=61.8u l=61.8u
xc5_22 top bot5 cap_cmim w=61.8u l=61.8u
xc5_23 top bot5 cap_cmim w=61.8u l=61.8u
xc5_24 top bot5 cap_cmim w=61.8u l=61.8u
xc5_25 top bot5 cap_cmim w=61.8u l=61.8u
xc5_26 top bot5 cap_cmim w=61.8u l=61.8u
xc5_27 top bot5 cap_cmim w=61.8u l=61.8u
xc5_28 top bot5 cap_cmim w=61.8u l=61.8u
xc5_29 top bot5 cap_cmim w=61.8u l=61.8u
xc5_30 top bot5 cap_cmim w=61.8u l=61.8u
xc5_31 top bot5 cap_cmim w=61.8u l=61.8u
xs5 bot5 g5 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=172.8u pd=172.2u  $ 32 fingers of 5 um, one a unit

* BIT 4, 16 UNITS
xc4_0 top bot4 cap_cmim w=61.8u l=61.8u
xc4_1 top bot4 cap_cmim w=61.8u l=61.8u
xc4_2 top bot4 cap_cmim w=61.8u l=61.8u
xc4_3 top bot4 cap_cmim w=61.8u l=61.8u
xc4_4 top bot4 cap_cmim w=61.8u l=61.8u
xc4_5 top bot4 cap_cmim w=61.8u l=61.8u
xc4_6 top bot4 cap_cmim w=61.8u l=61.8u
xc4_7 top bot4 cap_cmim w=61.8u l=61.8u
xc4_8 top bot4 cap_cmim w=61.8u l=61.8u
xc4_9 top bot4 cap_cmim w=61.8u l=61.8u
xc4_10 top bot4 cap_cmim w=61.8u l=61.8u
xc4_11 top bot4 cap_cmim w=61.8u l=61.8u
xc4_12 top bot4 cap_cmim w=61.8u l=61.8u
xc4_13 top bot4 cap_cmim w=61.8u l=61.8u
xc4_14 top bot4 cap_cmim w=61.8u l=61.8u
xc4_15 top bot4 cap_cmim w=61.8u l=61.8u
xs4 bot4 g4 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=86.68u pd=86.08u  $ 16 fingers of 5 um, one a unit

* BIT 3, 8 UNITS
xc3_0 top bot3 cap_cmim w=61.8u l=61.8u
xc3_1 top bot3 cap_cmim w=61.8u l=61.8u
xc3_2 top bot3 cap_cmim w=61.8u l=61.8u
xc3_3 top bot3 cap_cmim w=61.8u l=61.8u
xc3_4 top bot3 cap_cmim w=61.8u l=61.8u
xc3_5 top bot3 cap_cmim w=61.8u l=61.8u
xc3_6 top bot3 cap_cmim w=61.8u l=61.8u
xc3_7 top bot3 cap_cmim w=61.8u l=61.8u
xs3 bot3 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=43.64u pd=43.04u  $ 8 fingers of 5 um, one a unit

* BIT 2, 4 UNITS
xc2_0 top bot2 cap_cmim w=61.8u l=61.8u
xc2_1 top bot2 cap_cmim w=61.8u l=61.8u
xc2_2 top bot2 cap_cmim w=61.8u l=61.8u
xc2_3 top bot2 cap_cmim w=61.8u l=61.8u
xs2 bot2 g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=22.12u pd=21.52u  $ 4 fingers of 5 um, one a unit

* BIT 1, 2 UNITS
xc1_0 top bot1 cap_cmim w=61.8u l=61.8u
xc1_1 top bot1 cap_cmim w=61.8u l=61.8u
xs1 bot1 g1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=11.36u pd=10.76u  $ 2 fingers of 5 um, one a unit

* BIT 0, 1 UNIT
xc0_0 top bot0 cap_cmim w=61.8u l=61.8u
xs0 bot0 g0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one 5 um finger a unit, 124 ohm against 5.74 pF

.ends cap_bank
