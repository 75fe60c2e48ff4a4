.subckt attenuator in_p in_n out_p out_n vss
* DIVIDER
* Unit rsil 2 um x 12 um. The arms of 10 units and the middle of 49 units give 49/69 = 0.71014,
* which the lattice's 1% load brings to 0.7032, half an LSB below 1/sqrt(2).
* The 69 units sit in one row mirrored about position 34, and each instance is named by its
* position. Each arm and the middle have their centroid at position 34.

* ARM P
xu2 in_p p1 vss rsil w=2u l=12u b=0
xu9 p1 p2 vss rsil w=2u l=12u b=0
xu16 p2 p3 vss rsil w=2u l=12u b=0
xu23 p3 p4 vss rsil w=2u l=12u b=0
xu30 p4 p5 vss rsil w=2u l=12u b=0
xu38 p5 p6 vss rsil w=2u l=12u b=0
xu45 p6 p7 vss rsil w=2u l=12u b=0
xu52 p7 p8 vss rsil w=2u l=12u b=0
xu59 p8 p9 vss rsil w=2u l=12u b=0
xu66 p9 d_p vss rsil w=2u l=12u b=0

* MIDDLE
xu0 d_p m1 vss rsil w=2u l=12u b=0
xu1 m1 m2 vss rsil w=2u l=12u b=0
xu3 m2 m3 vss rsil w=2u l=12u b=0
xu4 m3 m4 vss rsil w=2u l=12u b=0
xu6 m4 m5 vss rsil w=2u l=12u b=0
xu7 m5 m6 vss rsil w=2u l=12u b=0
xu8 m6 m7 vss rsil w=2u l=12u b=0
xu10 m7 m8 vss rsil w=2u l=12u b=0
xu11 m8 m9 vss rsil w=2u l=12u b=0
xu13 m9 m10 vss rsil w=2u l=12u b=0
xu14 m10 m11 vss rsil w=2u l=12u b=0
xu15 m11 m12 vss rsil w=2u l=12u b=0
xu17 m12 m13 vss rsil w=2u l=12u b=0
xu18 m13 m14 vss rsil w=2u l=12u b=0
xu20 m14 m15 vss rsil w=2u l=12u b=0
xu21 m15 m16 vss rsil w=2u l=12u b=0
xu22 m16 m17 vss rsil w=2u l=12u b=0
xu24 m17 m18 vss rsil w=2u l=12u b=0
xu25 m18 m19 vss rsil w=2u l=12u b=0
xu27 m19 m20 vss rsil w=2u l=12u b=0
xu28 m20 m21 vss rsil w=2u l=12u b=0
xu29 m21 m22 vss rsil w=2u l=12u b=0
xu31 m22 m23 vss rsil w=2u l=12u b=0
xu32 m23 m24 vss rsil w=2u l=12u b=0
xu34 m24 m25 vss rsil w=2u l=12u b=0
xu36 m25 m26 vss rsil w=2u l=12u b=0
xu37 m26 m27 vss rsil w=2u l=12u b=0
xu39 m27 m28 vss rsil w=2u l=12u b=0
xu40 m28 m29 vss rsil w=2u l=12u b=0
xu41 m29 m30 vss rsil w=2u l=12u b=0
xu43 m30 m31 vss rsil w=2u l=12u b=0
xu44 m31 m32 vss rsil w=2u l=12u b=0
xu46 m32 m33 vss rsil w=2u l=12u b=0
xu47 m33 m34 vss rsil w=2u l=12u b=0
xu48 m34 m35 vss rsil w=2u l=12u b=0
xu50 m35 m36 vss rsil w=2u l=12u b=0
xu51 m36 m37 vss rsil w=2u l=12u b=0
xu53 m37 m38 vss rsil w=2u l=12u b=0
xu54 m38 m39 vss rsil w=2u l=12u b=0
xu55 m39 m40 vss rsil w=2u l=12u b=0
xu57 m40 m41 vss rsil w=2u l=12u b=0
xu58 m41 m42 vss rsil w=2u l=12u b=0
xu60 m42 m43 vss rsil w=2u l=12u b=0
xu61 m43 m44 vss rsil w=2u l=12u b=0
xu62 m44 m45 vss rsil w=2u l=12u b=0
xu64 m45 m46 vss rsil w=2u l=12u b=0
xu65 m46 m47 vss rsil w=2u l=12u b=0
xu67 m47 m48 vss rsil w=2u l=12u b=0
xu68 m48 d_n vss rsil w=2u l=12u b=0

* ARM N
xu5 d_n n1 vss rsil w=2u l=12u b=0
xu12 n1 n2 vss rsil w=2u l=12u b=0
xu19 n2 n3 vss rsil w=2u l=12u b=0
xu26 n3 n4 vss rsil w=2u l=12u b=0
xu33 n4 n5 vss rsil w=2u l=12u b=0
xu35 n5 n6 vss rsil w=2u l=12u b=0
xu42 n6 n7 vss rsil w=2u l=12u b=0
xu49 n7 n8 vss rsil w=2u l=12u b=0
xu56 n8 n9 vss rsil w=2u l=12u b=0
xu63 n9 in_n vss rsil w=2u l=12u b=0

* PHASE MATCH
* An RC lattice delays the replica tone by 44 degrees at 1 MHz, so that with the replica's own 2
* degrees it follows the mixer node's lag at target. The squarers then compare tones in phase, which
* keeps them free of the offset that a phase difference leaves through the chopped AC coupling.
* Its gain is one whatever R and C are: R = tan(22 deg) / (2 pi 1 MHz 2.0 pF) = 32 kohm.
xlp0 d_p lp1 vss rsil w=0.5u l=575u b=0
xlp1 lp1 lp2 vss rsil w=0.5u l=575u b=0
xlp2 lp2 lp3 vss rsil w=0.5u l=575u b=0
xlp3 lp3 out_p vss rsil w=0.5u l=575u b=0
xln0 d_n ln1 vss rsil w=0.5u l=575u b=0
xln1 ln1 ln2 vss rsil w=0.5u l=575u b=0
xln2 ln2 ln3 vss rsil w=0.5u l=575u b=0
xln3 ln3 out_n vss rsil w=0.5u l=575u b=0
xcp out_p d_n cap_cmim w=36.5u l=36.5u
xcn out_n d_p cap_cmim w=36.5u l=36.5u
.ends attenuator
