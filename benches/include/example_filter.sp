* example filter: outgmc7 at a code with the master held off, for the ac step of benches/example_ac.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 code=16
.temp 27
.option method=gear reltol=1e-4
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

Xf inp inn outp outn vcm c0 c1 c2 c3 c4 iref vdd 0 vtail vcas vbp vbn vsdc vcmref outgmc7
Vdd vdd 0 {vdd}

* the master and squarers off on the filter's lines, as outgmc7_tuned holds them after done
Xmaster mip min mqp mqn 0 vtail vcas vbp vbn vsdc vcmref vdd 0 master
Xsi mip min mclki 0 vdd 0 squarer
Xsq mqp mqn mclkq 0 vdd 0 squarer
Iref 0 iref 10u
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*floor(code/16)}
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Xlp outp 0 cap_cmim w=18.21u l=18.21u
Xln outn 0 cap_cmim w=18.21u l=18.21u
.end
