.subckt squarer main_p main_n rep_p rep_n chop out_p out_n en ib vdd vss

* CONTROL RECEIVERS
xnei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnci chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpci chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncd chopd chopb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcd chopd chopb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE BIAS
* The cell gates sit at vg through the coupling capacitors whether the block is on or not, so
* nothing has to settle when en rises. Long devices keep the divider near 0.1 uA.
xpg1 vg1 vg1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpg2 vg vg vg1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xng1 vg vg vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* INPUT COUPLING
* cap_cmim 51 um square, 3.9 pF, some 200 times the 20 fF of each gate node. At every chopper edge
* a gate node carries the common mode of one input over to the other input's coupling node, and the
* cells read a few tens of uV of common-mode difference as one LSB. The held-on switches leave a
* 2 MHz common mode of 2 to 4 mV at slow that differs between main and replica.
xcmp main_p gmp cap_cmim w=51u l=51u
xcmn main_n gmn cap_cmim w=51u l=51u
xcrp rep_p grp cap_cmim w=51u l=51u
xcrn rep_n grn cap_cmim w=51u l=51u
* rhigh leakers of 150 kohm put the high-pass corner near 250 kHz. The coupling nodes then lose
* within a microsecond the charge that the tone's start and each code step leave on them, which
* would differ between main and replica and be traded between them at every chopper edge.
xlmp gmp vg vss rhigh w=0.5u l=50u b=0
xlmn gmn vg vss rhigh w=0.5u l=50u b=0
xlrp grp vg vss rhigh w=0.5u l=50u b=0
xlrn grn vg vss rhigh w=0.5u l=50u b=0

* INPUT CHOPPER
* chop low: cell a takes main, cell b takes the replica; chop high swaps them
* about 1.5 kohm at 0.4 V against the 20 fF gate node
xsa1 gmp chopb gap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 gmn chopb gan vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3 grp chopd gap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 grn chopd gan vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1 grp chopb gbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 grn chopb gbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3 gmp chopd gbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb4 gmn chopd gbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS
* gm/ID 11 at 10 uA, L 1
xpb ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xpoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* eight devices of 10 uA
xpt s ib vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=15.3p ad=15.3p ps=96.2u pd=96.2u
xpr1 nb ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xpr2 vcn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
* gm/ID 16 at 10 uA, L 2 like the sinks
xnb nb nb vss vss sg13_lv_nmos w=12u l=2u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
xnr3 vpc nb vss vss sg13_lv_nmos w=12u l=2u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
* Vgs near 0.57 V at 10 uA, 0.2 V above the folding nodes
xnbc vcn vcn vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Vsg near 0.88 V at 10 uA, leaves 0.3 V across the PMOS mirror under its cascode
xpbc vpc vpc vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnoff1 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff2 vcn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff2 vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff3 ua en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SQUARE-LAW CELLS
* gm/ID 14 at 10 uA. The sources share the tail, so the difference of the two cells keeps its
* square-law term whatever the common level. L 0.25 at the first cut's W/L keeps each gate near
* 14 fF against the coupling capacitors, and the chopping cancels the larger mismatch.
xqa1 fa gap s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqa2 fa gan s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqb1 fb gbp s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqb2 fb gbn s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* COMMON-MODE REFERENCES
* Each cell has a reference pair on the same tail, with its gates at the centre of the cell's own
* gates and its drains on the other output. A common mode at a cell's gates then moves both outputs
* alike, so neither the 2 MHz common-mode difference that the held-on switches leave between main
* and replica nor the common-mode steps that the chopper carries between the coupling nodes reaches
* the filter. At slow they read as -1.2% of amplitude without the references and +0.3% with them,
* which is the cells' third-order term.
* rhigh of 450 kohm a side, so the centre follows the gates with a pole above 10 MHz
xtap1 gap gca vss rhigh w=0.5u l=150u b=0
xtap2 gan gca vss rhigh w=0.5u l=150u b=0
xtap3 gbp gcb vss rhigh w=0.5u l=150u b=0
xtap4 gbn gcb vss rhigh w=0.5u l=150u b=0
xqa3 fb gca s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqa4 fb gca s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqb3 fa gcb s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqb4 fa gcb s vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* FOLDED CASCODE
* The cells fold into NMOS cascodes so the output swings 0.35 to 0.85 V at several Mohm.
* sinks of 50 uA, gm/ID 16, L 2 for output resistance
xnsa fa nb vss vss sg13_lv_nmos w=60u l=2u ng=10 as=12.2p ad=12.2p ps=76u pd=76u
xnsb fb nb vss vss sg13_lv_nmos w=60u l=2u ng=10 as=12.2p ad=12.2p ps=76u pd=76u
* 10 uA cascodes. L 4 (past the table's 1 um) raises gm/gds and with it the output resistance,
* which otherwise leaks the loop filter and shrinks the signal at fast.
xnca ua vcn fa vss sg13_lv_nmos w=24u l=4u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
xncb y vcn fb vss sg13_lv_nmos w=24u l=4u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u

* SUBTRACTING MIRROR
* gm/ID 14 at 10 uA, low-voltage cascode
xpma xa ua vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
xpmac ua vpc xa vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xpmb xb ua vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
xpmbc y vpc xb vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* OUTPUT CHOPPER
* chop low sends cell b minus cell a to out_n, chop high to out_p
xop1 y chopd out_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop2 y chopb out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon1 y chopb out_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon2 y chopd out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends squarer
