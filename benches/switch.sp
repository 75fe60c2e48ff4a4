on-resistance of the mixer switches, each side alone, gate at the driver's high level

vdd_lo vdd_lo 0 {vdd_lo}
vvcm vcm 0 0.3

* SIDE P ON
vrf_p rf_p 0 0.3
vtest_p test_p 0 0.8
xrt_p test_p if_pp 0 rsil w=0.5u l=1433u b=0
xrn_p if_pn vcm 0 rsil w=2u l=56.4u b=0
xmix_p rf_p vdd_lo 0 if_pp if_pn 0 mixer_core

* SIDE N ON
vrf_n rf_n 0 0.3
vtest_n test_n 0 0.8
xrt_n test_n if_nn 0 rsil w=0.5u l=1433u b=0
xrp_n if_np vcm 0 rsil w=2u l=56.4u b=0
xmix_n rf_n 0 vdd_lo if_np if_nn 0 mixer_core

.control
save v(if_pp) v(if_nn) i(vrf_p) i(vrf_n)
op
let ron_p = (v(if_pp) - 0.3) / i(vrf_p)
let ron_n = (v(if_nn) - 0.3) / i(vrf_n)
let ron_ohm = (ron_p + ron_n) / 2 + abs(ron_p - ron_n) / 2
print ron_p ron_n ron_ohm
.endc
.end
