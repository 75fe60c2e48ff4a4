ratio of the attenuator at the 1 MHz tone, differential output over differential input, into the replica's injection cell

vdd vdd 0 {vdd}
vvcm vcm 0 0.3
iinj ib 0 10u

* TONE, THROUGH 50 OHM
vtone_p source_p 0 dc 0.7 ac 0.5
vtone_n source_n 0 dc 0.7 ac 0.5 180
xrs_p source_p in_p 0 rsil w=2u l=14u b=0
xrs_n source_n in_n 0 rsil w=2u l=14u b=0

xatt in_p in_n out_p out_n 0 attenuator
xinject out_p out_n rep_p rep_n vdd ib vdd 0 injection
xrr_p rep_p vcm 0 rsil w=2u l=112.8u b=0
xrr_n rep_n vcm 0 rsil w=2u l=112.8u b=0

.control
save v(in_p) v(in_n) v(out_p) v(out_n)
ac lin 1 1meg 1meg
let ratio = mag(v(out_p) - v(out_n)) / mag(v(in_p) - v(in_n))
let phase_deg = 180 / pi * cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
print ratio phase_deg
.endc
.end
