.subckt replica rep_p rep_n hold vcm vss

* SIDE P
* two copies of the 200 ohm source unit, from the output
xrp0 rep_p end_p vss rsil w=2u l=56.4u b=0
xrp1 end_p mid_p vss rsil w=2u l=56.4u b=0
* Sixteen series pairs of the mixer's 1.75 um unit conduct like eight units, half the mixer
* switch, at four times that gate area, so the static switch halves its threshold mismatch.
* The pairs sit at the vcm end, where a level at the output moves only their own drop.
xsp0a mid_p hold sp0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp0b sp0 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp1a mid_p hold sp1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp1b sp1 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp2a mid_p hold sp2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp2b sp2 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp3a mid_p hold sp3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp3b sp3 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp4a mid_p hold sp4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp4b sp4 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp5a mid_p hold sp5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp5b sp5 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp6a mid_p hold sp6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp6b sp6 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp7a mid_p hold sp7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp7b sp7 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp8a mid_p hold sp8 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp8b sp8 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp9a mid_p hold sp9 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp9b sp9 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp10a mid_p hold sp10 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp10b sp10 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp11a mid_p hold sp11 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp11b sp11 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp12a mid_p hold sp12 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp12b sp12 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp13a mid_p hold sp13 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp13b sp13 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp14a mid_p hold sp14 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp14b sp14 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp15a mid_p hold sp15 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp15b sp15 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* SIDE N
* two copies of the 200 ohm source unit, from the output
xrn0 rep_n end_n vss rsil w=2u l=56.4u b=0
xrn1 end_n mid_n vss rsil w=2u l=56.4u b=0
* Sixteen series pairs of the mixer's 1.75 um unit conduct like eight units, half the mixer
* switch, at four times that gate area, so the static switch halves its threshold mismatch.
* The pairs sit at the vcm end, where a level at the output moves only their own drop.
xsn0a mid_n hold sn0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn0b sn0 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn1a mid_n hold sn1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn1b sn1 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn2a mid_n hold sn2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn2b sn2 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn3a mid_n hold sn3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn3b sn3 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn4a mid_n hold sn4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn4b sn4 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn5a mid_n hold sn5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn5b sn5 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn6a mid_n hold sn6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn6b sn6 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn7a mid_n hold sn7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn7b sn7 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn8a mid_n hold sn8 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn8b sn8 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn9a mid_n hold sn9 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn9b sn9 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn10a mid_n hold sn10 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn10b sn10 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn11a mid_n hold sn11 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn11b sn11 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn12a mid_n hold sn12 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn12b sn12 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn13a mid_n hold sn13 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn13b sn13 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn14a mid_n hold sn14 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn14b sn14 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn15a mid_n hold sn15 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn15b sn15 hold vcm vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

.ends replica
