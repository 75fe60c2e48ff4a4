start-up from a supply ramp with lo_en low
.include circuits/biquad.spice
.include circuits/fritunedpole.spice
.include circuits/code_buffer.spice


* SUPPLIES RAMPED IN 1 US, BIAS AND REFERENCE WITH THEM
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_lo vdd_lo 0 pwl(0 0 1u {vdd_lo})
vvcm vcm 0 pwl(0 0 1u 0.3)
bibias 0 ibias i=10u*(temper+273.15)/300.15*min(time/1u, 1)

* LO STOPPED, LO_EN LOW
vlo_p lo_p 0 0
vlo_n lo_n 0 0
vlo_en lo_en 0 0

vrf rf_source 0 pwl(0 0 1u 0.3)
xrsource rf_source rf 0 rsil w=2u l=56.4u b=0

vtone_p tone_p 0 pwl(0 0 1u 0.7)
vtone_n tone_n 0 pwl(0 0 1u 0.7)

* CONTROLLER IN BYPASS, Verilator through d_cosim
* A power-on reset holds rst_n low through the ramp. The reference clock is stopped with the LO, so
* clk stays low. A running 4 MHz clock changes nothing in bypass, and its edges, each a breakpoint of
* this 20 us transient, more than double the CPU.
vclk clk_source 0 0
xrclk clk_source clk 0 rsil w=1u l=40u b=0
vrst_n rst_n_source 0 pwl(0 0 1.2u 0 1.2001u {vdd_lo})
xrrst_n rst_n_source rst_n 0 rsil w=1u l=40u b=0
cw_clk clk 0 5f
cw_rst_n rst_n 0 5f
.model logic_in adc_bridge(in_low={vdd_lo/2} in_high={vdd_lo/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd_lo} t_rise=100p t_fall=100p)
.model controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=100p
* inputs: cmp_out, test_code[5:0], test_code_en, bypass (tied to vdd_lo), cal_en, rst_n, clk
aread [cmp_out 0 0 0 0 0 0 0 vdd_lo 0 rst_n clk]
+ [d_cmp_out d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0
+ d_test_code_en d_bypass d_cal_en d_rst_n d_clk] logic_in
alogic [d_cmp_out d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0
+ d_test_code_en d_bypass d_cal_en d_rst_n d_clk]
+ [d_decision d_strobe d_chop d_int_rst d_det_en d_cal_done d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ controller
adrive [d_strobe d_chop d_int_rst d_det_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [strobe_logic chop_logic int_rst_logic det_en_logic code5_logic code4_logic code3_logic code2_logic
+ code1_logic code0_logic] logic_out

* CODE AND DETECTOR CONTROL BUFFERS
xbuffer_code5 code5_logic code5 vdd_lo 0 code_buffer
xbuffer_code4 code4_logic code4 vdd_lo 0 code_buffer
xbuffer_code3 code3_logic code3 vdd_lo 0 code_buffer
xbuffer_code2 code2_logic code2 vdd_lo 0 code_buffer
xbuffer_code1 code1_logic code1 vdd_lo 0 code_buffer
xbuffer_code0 code0_logic code0 vdd_lo 0 code_buffer
xbuffer_det_en det_en_logic det_en vdd_lo 0 code_buffer
xbuffer_int_rst int_rst_logic int_rst vdd_lo 0 code_buffer
xbuffer_chop chop_logic chop vdd_lo 0 code_buffer
xbuffer_strobe strobe_logic strobe vdd_lo 0 code_buffer

xload_p bb_p 0 cap_cmim w=25.8u l=25.8u
xload_n bb_n 0 cap_cmim w=25.8u l=25.8u

xdut rf lo_p lo_n lo_en bb_p bb_n tone_p tone_n ibias vcm
+ code5 code4 code3 code2 code1 code0 det_en int_rst chop strobe cmp_out vdd vdd_lo 0 fritunedpole

.control
save v(xdut.if_p) v(xdut.if_n) v(bb_p) v(bb_n) v(xdut.xbiquad.xcore.x_p) v(xdut.xbiquad.xcore.x_n)
save v(vdd_lo) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(det_en) v(int_rst) v(chop) v(strobe)
* Event-driven instances drop trtol to 1, which doubles the time points. Keep the analog 7.
set xtrtol=7
tran 10n 20u 0 20n
* every common mode against vcm
let error_if_p = abs(v(xdut.if_p) - 0.3)
let error_if_n = abs(v(xdut.if_n) - 0.3)
let error_bb = abs((v(bb_p) + v(bb_n))/2 - 0.3)
let error_x = abs((v(xdut.xbiquad.xcore.x_p) + v(xdut.xbiquad.xcore.x_n))/2 - 0.3)
let error_a = (error_if_p + error_if_n + abs(error_if_p - error_if_n))/2
let error_b = (error_bb + error_x + abs(error_bb - error_x))/2
let error_all = (error_a + error_b + abs(error_a - error_b))/2
meas tran settled when error_all=0.01 fall=last
let settle_us = settled*1e6
print settle_us
* code and detector controls on the pins, against half the settled vdd_lo
meas tran vdd_lo_settled find v(vdd_lo) at=20u
let half = vdd_lo_settled/2
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let controls = (v(det_en) gt half) + (v(int_rst) gt half) + (v(chop) gt half) + (v(strobe) gt half)
meas tran code_ready when code=31.5 rise=1
let code_ready_us = code_ready*1e6
meas tran code_low min code from=1u to=20u
meas tran code_high max code from=1u to=20u
meas tran controls_high max controls from=0 to=20u
print code_ready_us
.endc
.end
