tune_ctrl in d_cosim with ideal clocks

* make rtl builds the Icarus image; run from the project root
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/tune_ctrl_cosim.vvp"]
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

* 25 MHz reference, 50 MHz quadrature master (q lags i by 5 ns)
vclk clk_ref 0 pulse(0 1.2 0 50p 50p 19.95n 40n)
vrst rst_n 0 pwl(0 0 200n 0 200.05n 1.2)
vtune tune 0 0
* code_in = 11 passes through until auto rises at 1 us
vauto auto 0 pwl(0 0 1u 0 1.00005u 1.2)
vci4 ci4 0 0
vci3 ci3 0 1.2
vci2 ci2 0 0
vci1 ci1 0 1.2
vci0 ci0 0 1.2
vmi mi 0 pulse(0 1.2 0 50p 50p 9.95n 20n)
vmq mq 0 pulse(0 1.2 5n 50p 50p 9.95n 20n)

abridge [clk_ref rst_n tune auto ci4 ci3 ci2 ci1 ci0 mi mq]
+ [d_clk d_rst d_tune d_auto d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_mi d_mq] to_logic
actrl [d_clk d_rst d_tune d_auto d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_mi d_mq]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_en] logic
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_en] [c4 c3 c2 c1 c0 done master_en] to_volts

.control
set num_threads=1
tran 0.1n 12u
let code = (v(c4) gt 0.6) * 16 + (v(c3) gt 0.6) * 8 + (v(c2) gt 0.6) * 4 + (v(c1) gt 0.6) * 2 + (v(c0) gt 0.6)
meas tran code_passed find code at=0.9u
meas tran t_done when v(done)=0.6 rise=1
meas tran code_done find code at=11.9u
meas tran en_done find v(master_en) at=11.9u
let done_us = (t_done - 1u) * 1e6
echo "cosim_check.code_passed = $&code_passed"
echo "cosim_check.code = $&code_done"
echo "cosim_check.master_en_v = $&en_done"
echo "cosim_check.lock_us = $&done_us"
.endc
.end
