capacitance of the bank at codes 63 and 0, from the current at its top plate at 1 MHz

vdd_lo vdd_lo 0 {vdd_lo}
vtop_full top_full 0 dc 0.3 ac 1
vtop_empty top_empty 0 dc 0.3 ac 1
xfull top_full vdd_lo vdd_lo vdd_lo vdd_lo vdd_lo vdd_lo vdd_lo 0 cap_bank
xempty top_empty 0 0 0 0 0 0 vdd_lo 0 cap_bank

.control
save i(vtop_full) i(vtop_empty)
ac lin 1 1meg 1meg
let c63_pf = 1e12 * abs(imag(i(vtop_full))) / (2 * pi * 1e6)
let c0_pf = 1e12 * abs(imag(i(vtop_empty))) / (2 * pi * 1e6)
let bank_ratio = c63_pf / c0_pf
print c63_pf c0_pf bank_ratio
.endc
.end
