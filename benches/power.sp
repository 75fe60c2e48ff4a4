power at 2.48 GHz, LO running, detector off
.include circuits/biquad.spice
.include circuits/fritunedpole.spice
.include circuits/code_buffer.spice

.param lo_period={1/2.48e9}
.param edge=30p

* SUPPLIES, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vdd_lo vdd_lo 0 {vdd_lo}
vvcm vcm 0 0.3
bibias 0 ibias i=10u*(temper+273.15)/300.15

* LO AT THE TOP OF THE BAND
vlo_p lo_p_source 0 pulse(0 {vdd_lo} 2n {edge} {edge} {lo_period/2-edge} {lo_period})
vlo_n lo_n_source 0 pulse({vdd_lo} 0 2n {edge} {edge} {lo_period/2-edge} {lo_period})
xrlo_p lo_p_source lo_p 0 rsil w=2u l=13.6u b=0
xrlo_n lo_n_source lo_n 0 rsil w=2u l=13.6u b=0
vlo_en lo_en 0 pulse(0 {vdd_lo} 1n 100p 100p 1 2)

* QUIET RF PORT
vrf rf_source 0 0.3
xrsource rf_source rf 0 rsil w=2u l=56.4u b=0

* CONTROLLER IN BYPASS, Verilator through d_cosim
* Bypass puts mid-scale on the code from the first step. Reset is released at 5 ns, ahead of the
* first clock edge at 10 ns.
vclk clk_source 0 pulse(0 {vdd_lo} 10n 1n 1n 124n 250n)
xrclk clk_source clk 0 rsil w=1u l=40u b=0
vrst_n rst_n_source 0 pwl(0 0 5n 0 5.1n {vdd_lo})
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

* DETECTOR TONE QUIET
vtone_p tone_p 0 0.7
vtone_n tone_n 0 0.7

* ADC LOAD
xload_p bb_p 0 cap_cmim w=25.8u l=25.8u
xload_n bb_n 0 cap_cmim w=25.8u l=25.8u

xdut rf lo_p lo_n lo_en bb_p bb_n tone_p tone_n ibias vcm
+ code5 code4 code3 code2 code1 code0 det_en int_rst chop strobe cmp_out vdd vdd_lo 0 fritunedpole

.control
save i(vdd) i(vdd_lo) vdd vdd_lo
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(det_en) v(int_rst) v(chop) v(strobe)
* Event-driven instances drop trtol to 1, which doubles the time points. Keep the analog 7.
set xtrtol=7
* Averaged over 50 whole LO periods once the servo has had its 150 ns to settle (lo_en at 1 ns).
* reltol 1e-3 moved the power by +0.045% at tt, -0.19% at slow and +0.16% at ff -40 C against 1e-4,
* far inside a tenth of the row's margin, at about 60% of the CPU.
option reltol=1e-3
tran 10p 172n 0 10p
let supply = -i(vdd)*v(vdd) - i(vdd_lo)*v(vdd_lo)
meas tran power_w avg supply from=151.5n to=171.66n
let power_mw = power_w*1e3
print power_mw
* code and detector controls on the pins
let half = v(vdd_lo)/2
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let controls = (v(det_en) gt half) + (v(int_rst) gt half) + (v(chop) gt half) + (v(strobe) gt half)
meas tran code_ready when code=31.5 rise=1
let code_ready_ns = code_ready*1e9
meas tran code_low min code from=1n to=172n
meas tran code_high max code from=1n to=172n
meas tran controls_high max controls from=0 to=172n
print code_ready_ns
.endc
.end
