duty servo closed-loop step with the switching dummy in the loop

.param lo_period={1/2.48e9}
.param edge=30p
.param t_enable=1n
.param t_step=200n
.param shift=15m

* SUPPLIES, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vdd_lo vdd_lo 0 {vdd_lo}
vvcm vcm 0 0.3
bibias 0 ibias i=10u*(temper+273.15)/300.15
vdet_en det_en 0 0
xbias ibias det_en ib_servo ib_bq1 ib_bq2 ib_bq3 ib_bq4 ib_inj1 ib_inj2 ib_sq vdd 0 bias
xtie1 vdd ib_bq1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie2 vdd ib_bq2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie3 vdd ib_bq3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie4 vdd ib_bq4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie5 vdd ib_inj1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie6 vdd ib_inj2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie7 vdd ib_sq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO AND ENABLE
* 2.48 GHz, the top of the band, where the drivers draw the most
vlo_p lo_p_source 0 pulse(0 {vdd_lo} 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n lo_n_source 0 pulse({vdd_lo} 0 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vshift_p lo_p_shifted lo_p_source pwl(0 0 {t_step} 0 {t_step+100p} {shift})
vshift_n lo_n_shifted lo_n_source pwl(0 0 {t_step} 0 {t_step+100p} {shift})
xrlo_p lo_p_shifted lo_p 0 rsil w=2u l=13.6u b=0
xrlo_n lo_n_shifted lo_n 0 rsil w=2u l=13.6u b=0
vlo_en lo_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {vdd_lo})
xrlo_en lo_en_source lo_en 0 rsil w=2u l=13.6u b=0

* RF SOURCE AND OUTPUT LEVEL
* The mixer outputs are held at vcm through 25 ohm, as in the reff testbench. Left floating on
* the bank they drift by a millivolt over 100 ns, which moves the gate edges and masks the step.
vrf rf_source 0 0.3
xrsource rf_source rf 0 rsil w=2u l=56.4u b=0
xrlevel_p vcm if_p 0 rsil w=10u l=35.7u b=0
xrlevel_n vcm if_n 0 rsil w=10u l=35.7u b=0

* DUTY STEP
* Both LO inputs are lifted by 15 mV at t_step, which widens the gates' high time by about 8 ps
* at slow, 2.6 ps at tt and 1.4 ps at fast, because the first stages' crossings follow the input
* level most where their edges are slowest. The servo answers with a duty step of some 20 to
* 100 mV that stays inside the branch's linear range. A 50 mV step of the hold level moved the
* held-on copy about fifteen times more at slow than at fast, which drove slow out of its range
* and left fast's step below its own settling tail.
* fritunedpole.loop fits the averaged duty after the step and gives the fitted loop's margin.

* DEVICE UNDER TEST
vmeter_lo vdd_lo drive_supply 0
xdrive_p lo_p lo_en duty gate_p hold drive_supply 0 lo_driver
xdrive_n lo_n lo_en duty gate_n hold_spare drive_supply 0 lo_driver
vmeter_servo vdd servo_supply 0
xservo gate_p gate_n hold lo_en vcm duty ib_servo servo_supply 0 duty_servo
xmixer rf gate_p gate_n if_p if_n 0 mixer_core
xreplica rep_p rep_n hold vcm 0 replica
xbank_p if_p 0 cap_cmim w=460.5u l=460.5u
xbank_n if_n 0 cap_cmim w=460.5u l=460.5u

* BIQUAD INPUT AND WIRE LOADS
xbiquad_p if_p 0 cap_cmim w=11.5u l=11.5u
xbiquad_n if_n 0 cap_cmim w=11.5u l=11.5u
cw_gate_p gate_p 0 25f
cw_gate_n gate_n 0 25f
cw_hold hold 0 10f
cw_duty duty 0 5f

.control
save v(duty) v(lo_p_shifted) v(lo_p_source) i(vmeter_lo) i(vmeter_servo) v(vdd) v(vdd_lo)
tran 20p 300n

* Drivers and servo over 50 whole LO periods, settled and before the step.
let drive_power = i(vmeter_lo)*v(vdd_lo)
let servo_power = i(vmeter_servo)*v(vdd)
meas tran drive_avg avg drive_power from=179.839n to=200n
meas tran servo_avg avg servo_power from=179.839n to=200n
let drive_power_mw = 1e3*drive_avg
let servo_power_mw = 1e3*servo_avg
let loop_power_mw = drive_power_mw + servo_power_mw
print drive_power_mw servo_power_mw loop_power_mw

set wr_singlescale
wrdata step_servo.txt v(duty) v(lo_p_shifted,lo_p_source) v(lo_p_source)
.endc
.end
