.subckt replica rep_p rep_n hold vcm vss

* SIDE P
* Sixteen series pairs of the mixer's 1.75 um unit conduct like eight units, half the mixer
* switch, at four times that gate area, so the static switch halves its threshold mismatch.
xsp0a rep_p hold sp0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp0b sp0 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp1a rep_p hold sp1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp1b sp1 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp2a rep_p hold sp2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp2b sp2 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp3a rep_p hold sp3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp3b sp3 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp4a rep_p hold sp4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp4b sp4 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp5a rep_p hold sp5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp5b sp5 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp6a rep_p hold sp6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp6b sp6 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp7a rep_p hold sp7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp7b sp7 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp8a rep_p hold sp8 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp8b sp8 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp9a rep_p hold sp9 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp9b sp9 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp10a rep_p hold sp10 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp10b sp10 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp11a rep_p hold sp11 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp11b sp11 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp12a rep_p hold sp12 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp12b sp12 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp13a rep_p hold sp13 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp13b sp13 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp14a rep_p hold sp14 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp14b sp14 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp15a rep_p hold sp15 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsp15b sp15 hold mid_p vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* two copies of the 200 ohm source unit
xrp0 mid_p end_p vss rsil w=2u l=56.4u b=0
xrp1 end_p vcm vss rsil w=2u l=56.4u b=0

* SIDE N
* Sixteen series pairs of the mixer's 1.75 um unit conduct like eight units, half the mixer
* switch, at four times that gate area, so the static switch halves its threshold mismatch.
xsn0a rep_n hold sn0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn0b sn0 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn1a rep_n hold sn1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn1b sn1 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn2a rep_n hold sn2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn2b sn2 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn3a rep_n hold sn3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn3b sn3 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn4a rep_n hold sn4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn4b sn4 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn5a rep_n hold sn5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn5b sn5 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn6a rep_n hold sn6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn6b sn6 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn7a rep_n hold sn7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn7b sn7 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn8a rep_n hold sn8 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn8b sn8 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn9a rep_n hold sn9 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn9b sn9 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn10a rep_n hold sn10 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn10b sn10 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn11a rep_n hold sn11 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn11b sn11 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn12a rep_n hold sn12 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn12b sn12 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn13a rep_n hold sn13 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn13b sn13 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn14a rep_n hold sn14 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn14b sn14 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn15a rep_n hold sn15 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xsn15b sn15 hold mid_n vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* two copies of the 200 ohm source unit
xrn0 mid_n end_n vss rsil w=2u l=56.4u b=0
xrn1 end_n vcm vss rsil w=2u l=56.4u b=0

.ends replica
