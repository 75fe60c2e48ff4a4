.subckt fritunedpole rf lo_p lo_n lo_en bb_p bb_n tone_p tone_n ibias vcm
+ code5 code4 code3 code2 code1 code0 det_en int_rst chop strobe cmp_out vdd vdd_lo vss

* BIAS
xbias ibias det_en ib_servo ib_bq1 ib_bq2 ib_bq3 ib_bq4 ib_inj1 ib_inj2 ib_sq vdd vss bias

* LO DRIVERS AND DUTY SERVO
xdrive_p lo_p lo_en duty gate_p hold vdd_lo vss lo_driver
xdrive_n lo_n lo_en duty gate_n hold_spare vdd_lo vss lo_driver
xservo gate_p gate_n hold lo_en vcm duty ib_servo vdd vss duty_servo

* MIXER AND POLE
xmixer rf gate_p gate_n if_p if_n vss mixer_core
xbank_p if_p code5 code4 code3 code2 code1 code0 vdd_lo vss cap_bank
xbank_n if_n code5 code4 code3 code2 code1 code0 vdd_lo vss cap_bank

* BIQUAD
xbiquad if_p if_n bb_p bb_n vcm ib_bq1 ib_bq2 ib_bq3 ib_bq4 vdd vss biquad

* TUNING DETECTOR
xreplica rep_p rep_n hold vcm vss replica
xattenuator tone_p tone_n tone_att_p tone_att_n vss attenuator
xinject_main tone_p tone_n if_p if_n det_en ib_inj1 vdd vss injection
xinject_replica tone_att_p tone_att_n rep_p rep_n det_en ib_inj2 vdd vss injection
xsquarer if_p if_n rep_p rep_n chop square_p square_n det_en ib_sq vdd vss squarer
xfilter square_p square_n int_rst filter_p filter_n vdd vss loop_filter
xcomparator filter_p filter_n strobe cmp_out vdd vss comparator

* WIRE LOADS
* Estimates for the unrouted core; each group goes when its block is drawn.
cw_gate_p gate_p vss 25f
cw_gate_n gate_n vss 25f
cw_hold hold vss 10f
cw_duty duty vss 5f
cw_bb_p bb_p vss 10f
cw_bb_n bb_n vss 10f
cw_square_p square_p vss 5f
cw_square_n square_n vss 5f
cw_filter_p filter_p vss 5f
cw_filter_n filter_n vss 5f
.ends
