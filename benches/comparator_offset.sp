Comparator offset from a slow input ramp
* The differential input climbs 8 mV in 8 us while the comparator is strobed every 100 ns, so the
* first high decision gives the offset to 0.1 mV.

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 {vdd/2 - 4m} 8u {vdd/2 + 4m})
vref ref 0 {vdd/2}
xr_p ramp in_p 0 rsil w=2u l=4u b=0
xr_n ref in_n 0 rsil w=2u l=4u b=0

* STROBE, through a minimum gate's output resistance
vstrobe strobe_drive 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
xr_strobe strobe_drive strobe 0 rsil w=1u l=40u b=0

xcomparator in_p in_n strobe out vdd 0 comparator
cout out 0 5f

.control
save v(out)
tran 0.1n 8u 0 0.5n
meas tran flip_at when v(out)=0.6 rise=1 from=100n
let strobe_index = floor((flip_at - 50n) / 100n)
let offset_mv = -4 + 8 * (50n + 100n * strobe_index) / 8u
echo "offset_mv = $&offset_mv"
.endc
.end
