.subckt injection in_p in_n out_p out_n en ib vdd vss

* ENABLE RECEIVER
xmei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE
* gm/ID 11 at 10 uA, L 1 for mirror accuracy
xpb ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xpr1 nb ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xpr2 vc ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
* L 2 like the tails it sets, 100 uA each
xnb nb nb vss vss sg13_lv_nmos w=48u l=2u ng=8 as=9.79p ad=9.79p ps=60.8u pd=60.8u
* Vgs near 0.48 V at 10 uA, leaves 0.17 V across the NMOS mirrors under their cascodes
xnbc vc vc vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnr3 vpc nb vss vss sg13_lv_nmos w=48u l=2u ng=8 as=9.79p ad=9.79p ps=60.8u pd=60.8u
* Vsg near 0.88 V at 10 uA, leaves 0.3 V across the PMOS mirrors under their cascodes
xpbc vpc vpc vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* POWER DOWN
xpoff1 ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff2 vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff3 g1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff4 g2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff1 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff2 vc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff3 h1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff4 h2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DEGENERATED PAIR
* The pair runs at twice the branch current and the bleeds below return the difference, so the
* tone swings each device by a sixth of its current instead of a third, so the main cell at the full
* tone compresses nearly as little as the replica cell at the attenuated tone.
* 100 uA. The tails shunt the degeneration, so L 2 keeps their conductance small and W/L 240 keeps
* them saturated at the tone's low peak. At W/L 60 they reached triode at slow process and 85 C,
* where the main cell then read 1.9% larger than the replica cell.
xnt1 s1 nb vss vss sg13_lv_nmos w=480u l=2u ng=80 as=97.9p ad=97.9p ps=608u pd=608u
xnt2 s2 nb vss vss sg13_lv_nmos w=480u l=2u ng=80 as=97.9p ad=97.9p ps=608u pd=608u
* gm/ID 14 at 100 uA, gm near 1.4 mS against 11.8 kohm of degeneration. Short and narrow, because
* the attenuator's lattice is set for the replica cell's 18 fF of input capacitance. A 32/0.5 um pair
* had 49 fF and moved the attenuator's ratio by -0.23%.
xn1 g1 in_p s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.08p ad=4.08p ps=26u pd=26u
xn2 g2 in_n s2 vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.08p ad=4.08p ps=26u pd=26u
* bleeds of 50 uA, five times the reference
xbl1 g1 ib vdd vdd sg13_lv_pmos w=50u l=1u ng=10 as=12.8p ad=12.8p ps=80u pd=80u
xbl2 g2 ib vdd vdd sg13_lv_pmos w=50u l=1u ng=10 as=12.8p ad=12.8p ps=80u pd=80u
* degeneration, 12 units of 980 ohm
xrd0 s1 r1 vss rsil w=0.5u l=70u b=0
xrd1 r1 r2 vss rsil w=0.5u l=70u b=0
xrd2 r2 r3 vss rsil w=0.5u l=70u b=0
xrd3 r3 r4 vss rsil w=0.5u l=70u b=0
xrd4 r4 r5 vss rsil w=0.5u l=70u b=0
xrd5 r5 r6 vss rsil w=0.5u l=70u b=0
xrd6 r6 r7 vss rsil w=0.5u l=70u b=0
xrd7 r7 r8 vss rsil w=0.5u l=70u b=0
xrd8 r8 r9 vss rsil w=0.5u l=70u b=0
xrd9 r9 r10 vss rsil w=0.5u l=70u b=0
xrd10 r10 r11 vss rsil w=0.5u l=70u b=0
xrd11 r11 s2 vss rsil w=0.5u l=70u b=0

* PMOS LOADS
* Low-voltage cascode diodes hold each mirror input at the Vds of its output, so the PMOS and NMOS
* output currents stay equal and add no net DC to the mixer node.
* gm/ID 11 at 50 uA, L 1 for gm/gds near 150
xp1 x1 g1 vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xp1c g1 vpc x1 vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
xp2 x2 g2 vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xp2c g2 vpc x2 vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u

* CROSS MIRRORS
xpm1 y1 g1 vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xpm1c h1 vpc y1 vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
xpm2 y2 g2 vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xpm2c h2 vpc y2 vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
* gm/ID 19 at 50 uA, L 1, low Vdsat under 0.3 V of output
xnd1 z1 h1 vss vss sg13_lv_nmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xnd1c h1 vc z1 vss sg13_lv_nmos w=48u l=0.5u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xnd2 z2 h2 vss vss sg13_lv_nmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u
xnd2c h2 vc z2 vss sg13_lv_nmos w=48u l=0.5u ng=8 as=9.18p ad=9.18p ps=57.1u pd=57.1u

* OUTPUTS
* Four times the branch current, 200 uA DC against 140 uA peak. The NMOS cascodes are gain-boosted,
* which lifts the output resistance at fast from 35 to 400 kohm. With 35 kohm the main node, whose
* impedance is only half real at target, took 0.6% more of its cell's current than the replica node.
xpop u1 g1 vdd vdd sg13_lv_pmos w=192u l=1u ng=32 as=33.7p ad=33.7p ps=209u pd=209u
xpopc out_p vpc u1 vdd sg13_lv_pmos w=96u l=0.5u ng=16 as=17.3p ad=17.3p ps=108u pd=108u
xnop w1 h2 vss vss sg13_lv_nmos w=192u l=1u ng=32 as=33.7p ad=33.7p ps=209u pd=209u
xnopc out_p gb1 w1 vss sg13_lv_nmos w=192u l=0.5u ng=32 as=33.7p ad=33.7p ps=209u pd=209u
xpon u2 g2 vdd vdd sg13_lv_pmos w=192u l=1u ng=32 as=33.7p ad=33.7p ps=209u pd=209u
xponc out_n vpc u2 vdd sg13_lv_pmos w=96u l=0.5u ng=16 as=17.3p ad=17.3p ps=108u pd=108u
xnon w2 h1 vss vss sg13_lv_nmos w=192u l=1u ng=32 as=33.7p ad=33.7p ps=209u pd=209u
xnonc out_n gb2 w2 vss sg13_lv_nmos w=192u l=0.5u ng=32 as=33.7p ad=33.7p ps=209u pd=209u

* CASCODE BOOSTERS
* The mirrors' drains are held at wref, 10 uA of PTAT current in 13 kohm of rsil. It follows their
* saturation voltage from 0.09 V at slow to 0.16 V at fast and leaves the rest of 0.3 V to the cascode.
xwr wref ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xrw0 wref wr1 vss rsil w=0.5u l=116u b=0
xrw1 wr1 wr2 vss rsil w=0.5u l=116u b=0
xrw2 wr2 wr3 vss rsil w=0.5u l=116u b=0
xrw3 wr3 wr4 vss rsil w=0.5u l=116u b=0
xrw4 wr4 wr5 vss rsil w=0.5u l=116u b=0
xrw5 wr5 wr6 vss rsil w=0.5u l=116u b=0
xrw6 wr6 wr7 vss rsil w=0.5u l=116u b=0
xrw7 wr7 vss vss rsil w=0.5u l=116u b=0
* PMOS pairs at 10 uA a side sit high enough to drive the cascode gates near 0.5 V. A step at the
* output settles within 20 ns at every corner.
xbt1 bt1 ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
xbw1 gb1 w1 bt1 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbr1 dm1 wref bt1 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbd1 dm1 dm1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm1 gb1 dm1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xboff1 gb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xbt2 bt2 ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
xbw2 gb2 w2 bt2 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbr2 dm2 wref bt2 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbd2 dm2 dm2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm2 gb2 dm2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xboff2 gb2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends injection
