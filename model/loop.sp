* model loop: the model master and tune_ctrl in d_cosim from reset to done
.include $PARAMS
.include $ROOT/model/master.spice

* effective code k (24 + code) - 24 for a reference current k times 10 uA, from the logic's code
Vref ref 0 {vcm}
Bctl ctl ref V = $KREF * (24 + v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4)) - 24
Xm mip min mqp mqn ctl ref master_model c=$CMASTER cx=$CEXTRA gneg=$GNEG g3=$G3

* squarers: the signs of the two differential pairs
Bi si 0 V = v(mip) - v(min)
Bq sq 0 V = v(mqp) - v(mqn)

* 25 MHz reference and reset released at 0.1 us; auto high, code_in 0
Vclk clk 0 pulse(0 1 20n 0.2n 0.2n 19.8n 40n)
Vrst rst 0 pwl(0 0 100n 0 100.2n 1)
Vauto auto 0 1
Vlow low 0 0

.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
* the comparators sit 0.1 mV off zero, so that an idle master gives a steady low
.model to_sign adc_bridge in_low=1e-4 in_high=1e-4 rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
.model tune_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$VVP"]
Ain [clk rst low auto low low low low low] [d_clk d_rst d_tune d_auto d_in4 d_in3 d_in2 d_in1 d_in0] to_logic
Asq [si sq] [d_mi d_mq] to_sign
Alogic [d_clk d_rst d_tune d_auto d_in4 d_in3 d_in2 d_in1 d_in0 d_mi d_mq]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_en] tune_ctrl_cosim
Aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_en] [c4 c3 c2 c1 c0 done en] to_volts

* a kick on one pair at the start, in place of the transistor master's start capacitors
Ikick mip min pulse(0 20u 0 1n 1n 5n 1)

.control
set num_threads=1
pre_osdi $OSDI
tran 0.1n $TSTOP 0 0.1n
write loop.raw v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(mip) v(min) v(si)
.endc
.end
