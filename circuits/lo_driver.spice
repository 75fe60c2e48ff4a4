.subckt lo_driver lo lo_en duty gate hold vdd_lo vss

* ENABLE RECEIVER
xep lo_off lo_en vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen lo_off lo_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp en lo_off vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn en lo_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
* balanced inverter, fan-out near 1.5 into the second stage and its duty branch
xp1 n1 lo vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 n1 lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
* NAND of n1 and en: en low holds n2 high, so the gate sits high and both switches conduct while
* the LO is off. The series pull-down keeps the first stage a plain inverter, since a series
* PMOS in front made every falling gate edge late at slow.
* The fixed pull-up is sized for slow, where the switches need about 260 ps of high time, and the
* tracking branch below takes the excess back at the faster corners.
xp2 n2 n1 vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpe n2 en vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 n2 n1 n2s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xne n2s en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* DUTY BRANCHES
* Both hang beside the second stage, never in series with it, so the gate swings fully at any
* duty voltage. A lower duty voltage widens the high time through the pull-up branch and narrows
* it less through the pull-down branch.
xpa n2 n1 n2d vdd_lo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpd n2d duty vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The pull-down branch is limited by xnt, whose gate sits one PMOS diode below vdd_lo, so its
* overdrive (vdd_lo less both thresholds) falls with the switches' own. It is nearly off at slow
* (ss, -40 C) and strongest at fast, which moves the duty range with the switch threshold.
xna n2 n1 n2t vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnd n2t duty n2u vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt n2u track vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* THRESHOLD TRACKING BIAS
* A PMOS diode, a diode-connected switch unit and 60 kohm of rsil in series carry about 0.9 uA at
* slow, 3.2 uA at tt and 5.9 uA at fast. The stack is cut while lo_en is low, so the pull-down
* branch cannot fight the enable pull-up.
xke kt lo_off vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp track track kt vdd_lo sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn track track ks vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xkr ks vss vss rsil w=0.5u l=4286u b=0
xkz track lo_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* THIRD STAGE
* fan-out about 3 into the last stage
xp3 n3 n2 vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn3 n3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* LAST STAGE
* 27 um of gate against about 95 fF of switches, dummy, sense switches and wire, fan-out near 2
xp4 gate n3 vdd_lo vdd_lo sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=19.36u pd=18.76u
xn4 gate n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* HOLD LEVEL
* last stage scaled down with its input at vss, it carries only gate leakage
xhp hold vss vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn hold vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends lo_driver
