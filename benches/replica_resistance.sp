resistance of the replica from each output to vcm, switches held on at the driver's high level

vdd_lo hold 0 {vdd_lo}
vvcm vcm 0 0.3

vtest_p test_p 0 0.8
vtest_n test_n 0 0.8
xrt_p test_p feed_p 0 rsil w=0.5u l=1433u b=0
xrt_n test_n feed_n 0 rsil w=0.5u l=1433u b=0
vmeter_p feed_p rep_p 0
vmeter_n feed_n rep_n 0
xreplica rep_p rep_n hold vcm 0 replica

.control
save v(rep_p) v(rep_n) i(vmeter_p) i(vmeter_n)
op
let rep_ohm_p = (v(rep_p) - 0.3) / i(vmeter_p)
let rep_ohm_n = (v(rep_n) - 0.3) / i(vmeter_n)
let rep_ohm = (rep_ohm_p + rep_ohm_n) / 2 + abs(rep_ohm_p - rep_ohm_n) / 2
print rep_ohm_p rep_ohm_n rep_ohm
.endc
.end
