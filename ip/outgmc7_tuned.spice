* outgmc7_tuned: outgmc7 with its master-slave tuning loop
* the deck defines the d_cosim model tune_ctrl_cosim, because its compiled logic lies in the
* run folder (make rtl writes build/rtl/tune_ctrl_cosim.vvp)
.subckt outgmc7_tuned inp inn outp outn vcm code_in0 code_in1 code_in2 code_in3 code_in4 iref
+ clk_ref rst_n tune auto done vdd vss

* filter, unchanged, on the code that the logic drives
XF inp inn outp outn vcm code0 code1 code2 code3 code4 iref vdd vss
+ vtail vcas vbp vbn vsdc vcmref outgmc7

* master on the filter's own gate lines, and its clocks
XM mip min mqp mqn men vtail vcas vbp vbn vsdc vcmref vdd vss master
XSI mip min mclki men vdd vss squarer
XSQ mqp mqn mclkq men vdd vss squarer

* logic: thresholds at half the supply, 10 ps bridge delays in place of the 1 ns default.
* d_cosim fills each vector from the left, so the first node of a bracket is its top bit
* (rtl/tune_ctrl_cosim.sv)
.model tune_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model tune_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Ain [clk_ref rst_n tune auto code_in4 code_in3 code_in2 code_in1 code_in0 mclki mclkq]
+ [d_clk d_rst d_tune d_auto d_in4 d_in3 d_in2 d_in1 d_in0 d_mi d_mq] tune_in
Alogic [d_clk d_rst d_tune d_auto d_in4 d_in3 d_in2 d_in1 d_in0 d_mi d_mq]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_en] tune_ctrl_cosim
Aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_en]
+ [l_code4 l_code3 l_code2 l_code1 l_code0 l_done l_en] tune_out

* kit buffers drive the code pins, done and the master enable
XB0 code0 l_code0 vdd vss sg13g2_buf_2
XB1 code1 l_code1 vdd vss sg13g2_buf_2
XB2 code2 l_code2 vdd vss sg13g2_buf_2
XB3 code3 l_code3 vdd vss sg13g2_buf_2
XB4 code4 l_code4 vdd vss sg13g2_buf_2
XBD done l_done vdd vss sg13g2_buf_2
XBE men l_en vdd vss sg13g2_buf_2

* routes: code lines 300 um to the dac, clocks 100 um, enable 200 um
Cw_code0 code0 vss 30f
Cw_code1 code1 vss 30f
Cw_code2 code2 vss 30f
Cw_code3 code3 vss 30f
Cw_code4 code4 vss 30f
Cw_mclki mclki vss 10f
Cw_mclkq mclkq vss 10f
Cw_men men vss 20f
.ends outgmc7_tuned
