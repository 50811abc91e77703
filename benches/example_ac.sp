* example: outgmc7_tuned finds its own code from reset, then the response at that code
* run from the repository root after make rtl: ngspice -b benches/example_ac.sp

* kit models at the typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* the ip; for the drawn core, include build/extracted/integrator_merged.spice (make layout pex)
* in place of the three integrator files
.include ip/gm_cell.spice
.include ip/cmfb_amp.spice
.include ip/integrator.spice
.include ip/first_order.spice
.include ip/biquad.spice
.include ip/cap_p.spice
.include ip/cap_b1_1.spice
.include ip/cap_b1_2.spice
.include ip/cap_b2_1.spice
.include ip/cap_b2_2.spice
.include ip/cap_b3_1.spice
.include ip/cap_b3_2.spice
.include ip/tune_dac.spice
.include ip/bias.spice
.include ip/input_servo.spice
.include ip/vcm_buffer.spice
.include ip/outgmc7.spice
.include ip/cap_master.spice
.include ip/negative_conductance.spice
.include ip/squarer.spice
.include ip/master.spice
.include ip/outgmc7_tuned.spice

* the logic, compiled by make rtl
.model tune_ctrl_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/tune_ctrl_cosim.vvp"]

* outgmc7_tuned with auto high and code_in at 0
Xdut inp inn outp outn vcm 0 0 0 0 0 iref clk_ref rst_n 0 auto done vdd 0 outgmc7_tuned
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vclk clk_ref 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
Vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
Vauto auto 0 {vdd}

* driver: 50 ohm per side around the vcm pin; sampler loads 500 fF per side
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Xlp outp 0 cap_cmim w=18.21u l=18.21u
Xln outn 0 cap_cmim w=18.21u l=18.21u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
save v(done) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)

* the loop, from reset to done
stop when v(done) > 0.6
tran 0.25n 16u 0 0.25n
let last = length(time) - 1
let code = (v(xdut.code0)[last] gt 0.6) + 2 * (v(xdut.code1)[last] gt 0.6) + 4 * (v(xdut.code2)[last] gt 0.6) + 8 * (v(xdut.code3)[last] gt 0.6) + 16 * (v(xdut.code4)[last] gt 0.6)
let lock_us = time[last] * 1e6 - 0.1
echo "code = $&code"
echo "lock_us = $&lock_us"

* the logic's co-simulator cannot start a second analysis, so the response runs on a second
* circuit, outgmc7 with its code pins at the chosen code and the master held off
source benches/include/example_filter.sp
alterparam code = $&code
reset
ac dec 100 1meg 200meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let rel = db(h) - db(h[0])
meas ac f3db when rel=-3.0103
let gain = db(h[0])
echo "dc_gain_db = $&gain"
.endc
.end
