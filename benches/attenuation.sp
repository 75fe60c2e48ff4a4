ratio of the attenuator at the 1 MHz tone, differential output over differential input

* TONE, THROUGH 50 OHM
vtone_p source_p 0 dc 0.7 ac 0.5
vtone_n source_n 0 dc 0.7 ac 0.5 180
xrs_p source_p in_p 0 rsil w=2u l=14u b=0
xrs_n source_n in_n 0 rsil w=2u l=14u b=0

xatt in_p in_n out_p out_n 0 attenuator

* LOAD
* The replica's injection cell measured 17.5 fF on each input at 1 MHz (tt and slow, schematic),
* so a kit MIM of that size stands in for it and keeps this row on the attenuator alone.
xload_p out_p 0 cap_cmim w=3.42u l=3.42u
xload_n out_n 0 cap_cmim w=3.42u l=3.42u

.control
save v(in_p) v(in_n) v(out_p) v(out_n)
ac lin 1 1meg 1meg
let ratio = mag(v(out_p) - v(out_n)) / mag(v(in_p) - v(in_n))
let phase_deg = 180 / pi * cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
print ratio phase_deg
.endc
.end
