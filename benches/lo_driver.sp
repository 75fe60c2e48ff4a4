gate levels, edges and duty range of the LO drivers

.param lo_period={1/2.4e9}
.param edge=30p

* SUPPLY AND QUIET RF NODE
vdd_lo vdd_lo 0 {vdd_lo}
vrf rf 0 0.3

* DRIVER PAIR 0, DUTY PIN AT WIDEST
vlo_p0 lo_p_source0 0 pulse(0 {vdd_lo} 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n0 lo_n_source0 0 pulse({vdd_lo} 0 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
xrlo_p0 lo_p_source0 lo_p0 0 rsil w=2u l=13.6u b=0
xrlo_n0 lo_n_source0 lo_n0 0 rsil w=2u l=13.6u b=0
xrlo_en0 vdd_lo lo_en0 0 rsil w=2u l=13.6u b=0
vduty0 duty0 0 0
xdrive_p0 lo_p0 lo_en0 duty0 gate_p0 hold0 vdd_lo 0 lo_driver
xdrive_n0 lo_n0 lo_en0 duty0 gate_n0 hold_n0 vdd_lo 0 lo_driver
xmixer0 rf gate_p0 gate_n0 rf rf 0 mixer_core
cw_gate_p0 gate_p0 0 25f
cw_gate_n0 gate_n0 0 25f
* servo's quarter-scale dummy and source-swap switches on gate_p
xdummy_p0_0 rf gate_p0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p0_1 rf gate_p0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p0_2 rf gate_p0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p0_3 rf gate_p0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_p0_0 rf gate_p0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p0_1 rf gate_p0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p0_2 rf gate_p0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p0_3 rf gate_p0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* servo's quarter-scale dummy and source-swap switches on gate_n
xdummy_n0_0 rf gate_n0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n0_1 rf gate_n0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n0_2 rf gate_n0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n0_3 rf gate_n0 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_n0_0 rf gate_n0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n0_1 rf gate_n0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n0_2 rf gate_n0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n0_3 rf gate_n0 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVER PAIR 1, DUTY PIN AT MIDDLE
vlo_p1 lo_p_source1 0 pulse(0 {vdd_lo} 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n1 lo_n_source1 0 pulse({vdd_lo} 0 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
xrlo_p1 lo_p_source1 lo_p1 0 rsil w=2u l=13.6u b=0
xrlo_n1 lo_n_source1 lo_n1 0 rsil w=2u l=13.6u b=0
xrlo_en1 vdd_lo lo_en1 0 rsil w=2u l=13.6u b=0
vduty1 duty1 0 {vdd_lo/2}
xdrive_p1 lo_p1 lo_en1 duty1 gate_p1 hold1 vdd_lo 0 lo_driver
xdrive_n1 lo_n1 lo_en1 duty1 gate_n1 hold_n1 vdd_lo 0 lo_driver
xmixer1 rf gate_p1 gate_n1 rf rf 0 mixer_core
cw_gate_p1 gate_p1 0 25f
cw_gate_n1 gate_n1 0 25f
* servo's quarter-scale dummy and source-swap switches on gate_p
xdummy_p1_0 rf gate_p1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p1_1 rf gate_p1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p1_2 rf gate_p1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p1_3 rf gate_p1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_p1_0 rf gate_p1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p1_1 rf gate_p1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p1_2 rf gate_p1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p1_3 rf gate_p1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* servo's quarter-scale dummy and source-swap switches on gate_n
xdummy_n1_0 rf gate_n1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n1_1 rf gate_n1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n1_2 rf gate_n1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n1_3 rf gate_n1 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_n1_0 rf gate_n1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n1_1 rf gate_n1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n1_2 rf gate_n1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n1_3 rf gate_n1 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVER PAIR 2, DUTY PIN AT NARROWEST
vlo_p2 lo_p_source2 0 pulse(0 {vdd_lo} 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n2 lo_n_source2 0 pulse({vdd_lo} 0 0.5n {edge} {edge} {lo_period/2-edge} {lo_period})
xrlo_p2 lo_p_source2 lo_p2 0 rsil w=2u l=13.6u b=0
xrlo_n2 lo_n_source2 lo_n2 0 rsil w=2u l=13.6u b=0
xrlo_en2 vdd_lo lo_en2 0 rsil w=2u l=13.6u b=0
vduty2 duty2 0 {vdd_lo}
xdrive_p2 lo_p2 lo_en2 duty2 gate_p2 hold2 vdd_lo 0 lo_driver
xdrive_n2 lo_n2 lo_en2 duty2 gate_n2 hold_n2 vdd_lo 0 lo_driver
xmixer2 rf gate_p2 gate_n2 rf rf 0 mixer_core
cw_gate_p2 gate_p2 0 25f
cw_gate_n2 gate_n2 0 25f
* servo's quarter-scale dummy and source-swap switches on gate_p
xdummy_p2_0 rf gate_p2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p2_1 rf gate_p2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p2_2 rf gate_p2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_p2_3 rf gate_p2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_p2_0 rf gate_p2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p2_1 rf gate_p2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p2_2 rf gate_p2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_p2_3 rf gate_p2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* servo's quarter-scale dummy and source-swap switches on gate_n
xdummy_n2_0 rf gate_n2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n2_1 rf gate_n2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n2_2 rf gate_n2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdummy_n2_3 rf gate_n2 rf 0 sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xswap_n2_0 rf gate_n2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n2_1 rf gate_n2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n2_2 rf gate_n2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswap_n2_3 rf gate_n2 rf 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save vdd_lo gate_p0 gate_n0 gate_p1 gate_n1 gate_p2 gate_n2
* Twelve LO periods, measured over the last four.
tran 1p 5.5n

* LEVELS AND EDGES
meas tran supply avg v(vdd_lo)
let level20 = 0.2*supply
let level50 = 0.5*supply
let level80 = 0.8*supply
meas tran low_p0 min v(gate_p0) from=3.8n to=5.5n
meas tran high_p0 max v(gate_p0) from=3.8n to=5.5n
meas tran rise_p0 trig v(gate_p0) val=$&level20 td=3.8n rise=1 targ v(gate_p0) val=$&level80 td=3.8n rise=1
meas tran fall_p0 trig v(gate_p0) val=$&level80 td=3.8n fall=1 targ v(gate_p0) val=$&level20 td=3.8n fall=1
meas tran low_n0 min v(gate_n0) from=3.8n to=5.5n
meas tran high_n0 max v(gate_n0) from=3.8n to=5.5n
meas tran rise_n0 trig v(gate_n0) val=$&level20 td=3.8n rise=1 targ v(gate_n0) val=$&level80 td=3.8n rise=1
meas tran fall_n0 trig v(gate_n0) val=$&level80 td=3.8n fall=1 targ v(gate_n0) val=$&level20 td=3.8n fall=1
meas tran low_p1 min v(gate_p1) from=3.8n to=5.5n
meas tran high_p1 max v(gate_p1) from=3.8n to=5.5n
meas tran rise_p1 trig v(gate_p1) val=$&level20 td=3.8n rise=1 targ v(gate_p1) val=$&level80 td=3.8n rise=1
meas tran fall_p1 trig v(gate_p1) val=$&level80 td=3.8n fall=1 targ v(gate_p1) val=$&level20 td=3.8n fall=1
meas tran low_n1 min v(gate_n1) from=3.8n to=5.5n
meas tran high_n1 max v(gate_n1) from=3.8n to=5.5n
meas tran rise_n1 trig v(gate_n1) val=$&level20 td=3.8n rise=1 targ v(gate_n1) val=$&level80 td=3.8n rise=1
meas tran fall_n1 trig v(gate_n1) val=$&level80 td=3.8n fall=1 targ v(gate_n1) val=$&level20 td=3.8n fall=1
meas tran low_p2 min v(gate_p2) from=3.8n to=5.5n
meas tran high_p2 max v(gate_p2) from=3.8n to=5.5n
meas tran rise_p2 trig v(gate_p2) val=$&level20 td=3.8n rise=1 targ v(gate_p2) val=$&level80 td=3.8n rise=1
meas tran fall_p2 trig v(gate_p2) val=$&level80 td=3.8n fall=1 targ v(gate_p2) val=$&level20 td=3.8n fall=1
meas tran low_n2 min v(gate_n2) from=3.8n to=5.5n
meas tran high_n2 max v(gate_n2) from=3.8n to=5.5n
meas tran rise_n2 trig v(gate_n2) val=$&level20 td=3.8n rise=1 targ v(gate_n2) val=$&level80 td=3.8n rise=1
meas tran fall_n2 trig v(gate_n2) val=$&level80 td=3.8n fall=1 targ v(gate_n2) val=$&level20 td=3.8n fall=1

* HIGH TIME AT HALF SWING
meas tran up_0 when v(gate_p0)=$&level50 td=3.8n rise=1
meas tran down_0 when v(gate_p0)=$&level50 td=$&up_0 fall=1
let window_0_ps = 1e12*(down_0 - up_0)
meas tran up_1 when v(gate_p1)=$&level50 td=3.8n rise=1
meas tran down_1 when v(gate_p1)=$&level50 td=$&up_1 fall=1
let window_1_ps = 1e12*(down_1 - up_1)
meas tran up_2 when v(gate_p2)=$&level50 td=3.8n rise=1
meas tran down_2 when v(gate_p2)=$&level50 td=$&up_2 fall=1
let window_2_ps = 1e12*(down_2 - up_2)

* WORST OF THE SIX GATES
let worst_low = low_p0
let worst_high = high_p0
let slowest = rise_p0
let worst_low = (worst_low + low_p0 + abs(worst_low - low_p0))/2
let worst_high = (worst_high + high_p0 - abs(worst_high - high_p0))/2
let slowest = (slowest + rise_p0 + abs(slowest - rise_p0))/2
let slowest = (slowest + fall_p0 + abs(slowest - fall_p0))/2
let worst_low = (worst_low + low_n0 + abs(worst_low - low_n0))/2
let worst_high = (worst_high + high_n0 - abs(worst_high - high_n0))/2
let slowest = (slowest + rise_n0 + abs(slowest - rise_n0))/2
let slowest = (slowest + fall_n0 + abs(slowest - fall_n0))/2
let worst_low = (worst_low + low_p1 + abs(worst_low - low_p1))/2
let worst_high = (worst_high + high_p1 - abs(worst_high - high_p1))/2
let slowest = (slowest + rise_p1 + abs(slowest - rise_p1))/2
let slowest = (slowest + fall_p1 + abs(slowest - fall_p1))/2
let worst_low = (worst_low + low_n1 + abs(worst_low - low_n1))/2
let worst_high = (worst_high + high_n1 - abs(worst_high - high_n1))/2
let slowest = (slowest + rise_n1 + abs(slowest - rise_n1))/2
let slowest = (slowest + fall_n1 + abs(slowest - fall_n1))/2
let worst_low = (worst_low + low_p2 + abs(worst_low - low_p2))/2
let worst_high = (worst_high + high_p2 - abs(worst_high - high_p2))/2
let slowest = (slowest + rise_p2 + abs(slowest - rise_p2))/2
let slowest = (slowest + fall_p2 + abs(slowest - fall_p2))/2
let worst_low = (worst_low + low_n2 + abs(worst_low - low_n2))/2
let worst_high = (worst_high + high_n2 - abs(worst_high - high_n2))/2
let slowest = (slowest + rise_n2 + abs(slowest - rise_n2))/2
let slowest = (slowest + fall_n2 + abs(slowest - fall_n2))/2
let gate_low_mv = 1e3*worst_low
let gate_high_mv = 1e3*(supply - worst_high)
let edge_ps = 1e12*slowest
print gate_low_mv gate_high_mv edge_ps
print window_0_ps window_1_ps window_2_ps
.endc
.end
