.subckt duty_servo gate_p gate_n hold lo_en vcm duty ib vdd vss

* BIAS
* PMOS diode takes the 10 uA, w 4 um at L 1 um, moderate inversion
xbd ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbr bn ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn bn bn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ENABLE RECEIVER
xep en_b lo_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen en_b lo_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT DELAY
* The amplifier's inputs stay shorted for about 10 ns after lo_en rises, while the sense nodes
* leave their lo_en-low levels. Connected at once, their 30 mV start drove the integrator into
* the rails. The delay node falls on a 2.5 uA share of the bias into 40 fF, and rises at once
* when lo_en falls.
xdp slow en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn slow en dsrc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdi dsrc bn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdc slow vss cap_cmim w=5.16u l=5.16u
xrp run slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn run slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp short run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn short run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SENSE AND AMPLIFIER
xsense gate_p gate_n hold vcm xp xn yp yn ib bn vdd vss servo_sense
xamp xp yp xn yn run short en_b integ ib vdd vss servo_amplifier

* LO RIPPLE FILTER
* The drivers' duty gates couple about 20 mV of LO ripple back into the duty node, and the
* RC keeps it off the integrator, which then sees about 4 mV.
xrf integ duty vss rsil w=0.5u l=213u b=0
xcf duty vss cap_cmim w=14u l=14u

.ends duty_servo

.subckt servo_sense gate_p gate_n hold vcm xp xn yp yn bp bn vdd vss

* CURRENT SOURCES
* one unit of the 10 uA reference each, which puts the dummy outputs near vcm +- 20 mV
xi1 s1 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2 s2 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi3 s3 bn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi4 s4 bn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SOURCE SWAP AT THE LO RATE
* Each source feeds the dummy on one LO phase and the held-on copy on the other, so both
* see the mean of the pair and the source mismatch drops out of the comparison.
* 1 um switches, 1.4 kohm, a 15 mV drop that the sources' headroom absorbs
xw1x s1 gate_p xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1y s1 gate_n yp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2x s2 gate_n xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2y s2 gate_p yp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3x xn gate_p s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3y yn gate_n s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw4x xn gate_n s4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw4y yn gate_p s4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DUMMY MIXERS, GATES CROSSED
* Two eighths of mixer_core, the second with gate_p and gate_n swapped, so each output has a switch
* on each LO phase and a longer high time on one driver moves both outputs alike. Together they
* keep the quarter scale of switch width, source conductance and gate load.
* dummy a: xp on gate_p, xn on gate_n, two 1.75 um units a switch
xap0 xp gate_p rfa vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xap1 xp gate_p rfa vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xan0 xn gate_n rfa vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xan1 xn gate_n rfa vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* dummy b: xn on gate_p, xp on gate_n
xbn0 xn gate_p rfb vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xbn1 xn gate_p rfb vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xbp0 xp gate_n rfb vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xbp1 xp gate_n rfb vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* SOURCES
* 1580 ohm each, two quarter-width units in series, since rsil is at its 0.5 um minimum width. No
* wire capacitor at rfa and rfb: the units already give each node 10.7 fF at 2.4 GHz against the
* mixer's rf node over eight, 10.2 fF.
xra0 rfa ra vss rsil w=0.5u l=56.4u b=0
xra1 ra vcm vss rsil w=0.5u l=56.4u b=0
xrb0 rfb rb vss rsil w=0.5u l=56.4u b=0
xrb1 rb vcm vss rsil w=0.5u l=56.4u b=0

* HELD-ON COPIES
* Four series pairs of the 1.75 um unit a side conduct like two units, as many as each dummy output
* has on at any time, at four times that gate area, with the same 1580 ohm source. Each output of
* the dummies conducts on both phases, so its mean resistance equals the copy's.
* The replica is built the same way, with the pairs at the vcm end, so both static switches carry
* the same systematic error.
xrcp0 yp cpr vss rsil w=0.5u l=56.4u b=0
xrcp1 cpr cmp vss rsil w=0.5u l=56.4u b=0
xcp0a cmp hold cp0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp0b cp0 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp1a cmp hold cp1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp1b cp1 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp2a cmp hold cp2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp2b cp2 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp3a cmp hold cp3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcp3b cp3 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xrcn0 yn cnr vss rsil w=0.5u l=56.4u b=0
xrcn1 cnr cmn vss rsil w=0.5u l=56.4u b=0
xcn0a cmn hold cn0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn0b cn0 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn1a cmn hold cn1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn1b cn1 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn2a cmn hold cn2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn2b cn2 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn3a cmn hold cn3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xcn3b cn3 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* HOLD CAPACITORS
* 4 pF each. The rf nodes' charge is shared with these outputs at every edge, and with 1 pF the
* dummy read 1.5% apart from the mixer, whose bank is 300 pF. 4 pF leaves 0.6% and an 8 ns pole
* against the dummy's 1976 ohm, which sets the loop's crossover near 5 MHz.
xcxxp xp vss cap_cmim w=51.6u l=51.6u
xcxxn xn vss cap_cmim w=51.6u l=51.6u
xcxyp yp vss cap_cmim w=51.6u l=51.6u
xcxyn yn vss cap_cmim w=51.6u l=51.6u

.ends servo_sense

.subckt servo_amplifier xp yp xn yn run short store out bp vdd vss

* TAILS
* 20 uA a pair, two reference units
xt1_0 t1 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt1_1 t1 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2_0 t2 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2_1 t2 bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT SELECT
* While lo_en is low each pair sees one copy output on both gates, so the amplifier's own
* offset can be stored. The switches carry only gate charge.
xsxp g1b run xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsyp g1b short yp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsxn g2a run xn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsyn g2a short yn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIRS
* 40 um, L 1 um at 10 uA: gm/ID about 16, sources near 0.75 V above inputs of 0.28 to 0.32 V.
* The net current into o1 is gm (xp - yp - xn + yn).
xm1a0 o1 yp t1 t1 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm1a1 o1 yp t1 t1 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm1b0 lm g1b t1 t1 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm1b1 lm g1b t1 t1 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2a0 o1 g2a t2 t2 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2a1 o1 g2a t2 t2 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2b0 lm yn t2 t2 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2b1 lm yn t2 t2 sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* CASCODED MIRROR
* mirror devices 8 um, L 2 um at 20 uA
xna ca lm vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnb cb lm vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascodes 8 um, L 0.5 um, sources near 0.15 V
xka lm vbc ca vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xkb o1 vbc cb vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode bias, one reference unit into a 0.65 um diode near 0.55 V
xkr vbc bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkd vbc vbc vss vss sg13_lv_nmos w=0.65u l=1u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u

* OFFSET CORRECTION PAIR
* A weak pair steers up to 2 uA between the mirror's two sides, set by the held voltages
* on za and zb. 2 um, L 1 um at 1 uA a side: gm about 11 uS, a fifteenth of an input device.
xzt tz bp vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xza lm za tz tz sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzb o1 zb tz tz sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OFFSET STORE
* While lo_en is low, za follows the output and zb the integrator input, which closes a loop
* through the correction pair that nulls the first stage's current at o1 with the inputs
* shorted. The store opens as lo_en rises, before the inputs are connected. Open, the NMOS
* switches sit 0.3 V or more above their grounded gates, and matched switches on both sides
* make the charge they inject common to the pair.
xwa za store out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwb zb store o1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 pF each
xcza za vss cap_cmim w=25.8u l=25.8u
xczb zb vss cap_cmim w=25.8u l=25.8u

* SECOND STAGE
* 2 um, L 1 um at 10 uA: gm/ID about 10 and gm/gds near 30 with only 15 fF of gate on o1, which
* keeps the output pole above 100 MHz. A 12 um, L 4 um device put 0.4 pF there and a lag near
* 30 MHz into the loop. Its gate sets o1 near 0.4 V, which leaves the cascodes in saturation.
xs2n out o1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load, one reference unit
xs2p out bp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MILLER INTEGRATOR
* 110 fF. With the crossed dummy and the tracking duty branch, 100 fF crossed at about 7 MHz and
* left 49.9 degrees at tt.
xcc out o1 cap_cmim w=8.56u l=8.56u

.ends servo_amplifier
