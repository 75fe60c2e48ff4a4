.subckt code_buffer in out vdd_lo vss

* INPUT INVERTER
* minimum size, the only load on the logic's output
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTER
* fan-out 2 from the first; det_en's receivers in bias, injection and squarer total about 30 fF,
* which this stage drives in about 0.1 ns at tt and under 0.2 ns at slow
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out mid vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
