effective resistance of the switching mixer against the replica, servo in the loop

.param lo_period={1/2.4e9}
.param edge=30p
.param t_enable=1n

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
vlo_p lo_p_source 0 pulse(0 {vdd_lo} 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n lo_n_source 0 pulse({vdd_lo} 0 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
xrlo_p lo_p_source lo_p 0 rsil w=2u l=13.6u b=0
xrlo_n lo_n_source lo_n 0 rsil w=2u l=13.6u b=0
vlo_en lo_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {vdd_lo})
xrlo_en lo_en_source lo_en 0 rsil w=2u l=13.6u b=0

* RF SOURCE
vrf rf_source 0 0.3
xrsource rf_source rf 0 rsil w=2u l=56.4u b=0

* TEST LEVELS
* The mixer outputs are held through 2.7 ohm about 12 mV from vcm, first with the differential
* level reversed, then at 160 ns the right way round, then stepped at 172 ns to 50 mV, the peak
* level of the calibration tone. The replica gets about 25 uA and then 100 uA through 20 kohm,
* which puts it at the same levels at tt. At slow the cold rsil feed and the higher replica put it
* at about 15.7 and 68.5 mV, which the model's compression fit takes as they are. The zero-volt
* sources measure the currents that reach each block, and the ratio of mean voltage to mean current
* is Reff at each level.
* The level resistors are low so that the outputs follow the reversal within about 1 ns on the
* bank's 318 pF. With 25 ohm the reversed window would still be on the outputs' 8 ns ramp.
vlevel_p level_p 0 pwl(0 0.2875 160n 0.2875 160.5n 0.3125 172n 0.3125 173n 0.3525)
vlevel_n level_n 0 pwl(0 0.3125 160n 0.3125 160.5n 0.2875 172n 0.2875 173n 0.2475)
xrlevel_p level_p if_p 0 rsil w=20u l=6.43u b=0
xrlevel_n level_n if_n 0 rsil w=20u l=6.43u b=0
vtest_p test_p 0 pwl(0 -0.2 160n -0.2 160.5n 0.8 172n 0.8 173n 2.35)
vtest_n test_n 0 pwl(0 0.8 160n 0.8 160.5n -0.2 172n -0.2 173n -1.75)
xrtr_p test_p rep_feed_p 0 rsil w=0.5u l=1433u b=0
xrtr_n test_n rep_feed_n 0 rsil w=0.5u l=1433u b=0
vmeter_rep_p rep_feed_p rep_p 0
vmeter_rep_n rep_feed_n rep_n 0
vmeter_mix_p if_p if_mix_p 0
vmeter_mix_n if_n if_mix_n 0

* DEVICE UNDER TEST
xdrive_p lo_p lo_en duty gate_p hold vdd_lo 0 lo_driver
xdrive_n lo_n lo_en duty gate_n hold_spare vdd_lo 0 lo_driver
xservo gate_p gate_n hold lo_en vcm duty ib_servo vdd 0 duty_servo
xmixer rf gate_p gate_n if_mix_p if_mix_n 0 mixer_core
xreplica rep_p rep_n hold vcm 0 replica
* Code 24 as one fixed cap_cmim of the same 318.6 pF, which saves the bank's 87 MOS a side.
xbank_p if_p 0 cap_cmim w=460.5u l=460.5u
xbank_n if_n 0 cap_cmim w=460.5u l=460.5u

* BIQUAD INPUT AND WIRE LOADS
xbiquad_p if_p 0 cap_cmim w=11.5u l=11.5u
xbiquad_n if_n 0 cap_cmim w=11.5u l=11.5u
cw_gate_p gate_p 0 25f
cw_gate_n gate_n 0 25f
cw_hold hold 0 10f
cw_duty duty 0 5f

* Outputs start at their first level, so the first window sees no pole transient.
.ic v(if_p)=0.2875 v(if_n)=0.3125

.control
save v(duty) v(if_p) v(if_n) v(rep_p) v(rep_n) i(vmeter_mix_p) i(vmeter_mix_n) i(vmeter_rep_p) i(vmeter_rep_n)
tran 20p 225n

* Windows of 24 whole LO periods with the servo settled, the level reversed and then the right
* way round, and a window of 60 periods at the tone's level after the outputs have settled.
let v_mixer = v(if_p)-v(if_n)
let i_mixer = i(vmeter_mix_p)-i(vmeter_mix_n)
let v_replica = v(rep_p)-v(rep_n)
let i_replica = i(vmeter_rep_p)-i(vmeter_rep_n)
meas tran vmix_reversed avg v_mixer from=150n to=160n
meas tran imix_reversed avg i_mixer from=150n to=160n
meas tran vrep_reversed avg v_replica from=150n to=160n
meas tran irep_reversed avg i_replica from=150n to=160n
meas tran vmix avg v_mixer from=161.6667n to=171.6667n
meas tran imix avg i_mixer from=161.6667n to=171.6667n
meas tran vrep avg v_replica from=161.6667n to=171.6667n
meas tran irep avg i_replica from=161.6667n to=171.6667n
meas tran duty_final avg v(duty) from=150n to=170n
meas tran vmix_tone avg v_mixer from=200n to=225n
meas tran imix_tone avg i_mixer from=200n to=225n
meas tran vrep_tone avg v_replica from=200n to=225n
meas tran irep_tone avg i_replica from=200n to=225n
* 12 MV FIGURE
* From the difference of the two windows, so that an offset current of the switching mixer does
* not read as resistance. The offset is the mixer's differential current at zero differential
* level, and the outputs, which see only the bank and the biquad's gates, carry the opposite of
* its drop across Reff as a DC offset.
let reff_mixer = (vmix - vmix_reversed)/(imix - imix_reversed)
let reff_replica = (vrep - vrep_reversed)/(irep - irep_reversed)
let reff_error_pct = 100*(reff_mixer/reff_replica - 1)
let mixer_offset = (imix + imix_reversed)/2 - (vmix + vmix_reversed)/(2*reff_mixer)
let mixer_offset_ua = 1e6*mixer_offset
let mixer_offset_mv = -1e3*mixer_offset*reff_mixer
let reff_tone_mixer = vmix_tone/imix_tone
let reff_tone_replica = vrep_tone/irep_tone
let reff_tone_error_pct = 100*(reff_tone_mixer/reff_tone_replica - 1)
let tone_level_mv = 500*vmix_tone

* Between the two levels, which removes any offset current of the switching mixer from the ratio.
let reff_incremental_mixer = (vmix_tone - vmix)/(imix_tone - imix)
let reff_incremental_replica = (vrep_tone - vrep)/(irep_tone - irep)
let reff_incremental_error_pct = 100*(reff_incremental_mixer/reff_incremental_replica - 1)

* Settled once the duty stays within 8 mV (about 1% of Reff) of its final value.
let deviation = abs(v(duty) - duty_final)
let outside = (deviation gt 8m) and (time lt 170n)
let settle_ns = 1e9*(vecmax(outside*time) - 1n)
print reff_mixer reff_replica reff_tone_mixer reff_tone_replica tone_level_mv
print reff_error_pct reff_tone_error_pct reff_incremental_error_pct settle_ns
print mixer_offset_ua mixer_offset_mv
.endc
.end
