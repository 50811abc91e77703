* function: whole-filter gain for a 150 mVppd 5 MHz tone at the best code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13 fsig=5meg amp=37.5m

* 150 mVppd differential tone around vcm; ac drive for the code search
Vsp sp cm dc 0 ac 0.5 sin(0 {amp} {fsig})
Vsn sn cm dc 0 ac -0.5 sin(0 {-amp} {fsig})

.include $ROOT/benches/include/search.spice

.control
* eight periods of 5 MHz, the last two measured
let period = 1/5e6
let tstep = period/400
let tstop = 8*period
let tstart = 6*period
tran $&tstep $&tstop $&tstart
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran vopp pp vo
meas tran vipp pp vi
let gain = 20*log10(vopp/vipp)
echo "gain_db = $&gain"

* operating point at the chosen code
op
echo "vcm_v = $&v(vcm)"
* every tail drain
echo "tail_p_a_sp_v = $&v(xdut.xp.xi.xga.sp)"
echo "tail_p_a_sn_v = $&v(xdut.xp.xi.xga.sn)"
echo "tail_p_b_sp_v = $&v(xdut.xp.xi.xgb.sp)"
echo "tail_p_b_sn_v = $&v(xdut.xp.xi.xgb.sn)"
echo "tail_b1_1_a_sp_v = $&v(xdut.xb1.xi1.xga.sp)"
echo "tail_b1_1_a_sn_v = $&v(xdut.xb1.xi1.xga.sn)"
echo "tail_b1_1_b_sp_v = $&v(xdut.xb1.xi1.xgb.sp)"
echo "tail_b1_1_b_sn_v = $&v(xdut.xb1.xi1.xgb.sn)"
echo "tail_b1_2_a_sp_v = $&v(xdut.xb1.xi2.xga.sp)"
echo "tail_b1_2_a_sn_v = $&v(xdut.xb1.xi2.xga.sn)"
echo "tail_b1_2_b_sp_v = $&v(xdut.xb1.xi2.xgb.sp)"
echo "tail_b1_2_b_sn_v = $&v(xdut.xb1.xi2.xgb.sn)"
echo "tail_b2_1_a_sp_v = $&v(xdut.xb2.xi1.xga.sp)"
echo "tail_b2_1_a_sn_v = $&v(xdut.xb2.xi1.xga.sn)"
echo "tail_b2_1_b_sp_v = $&v(xdut.xb2.xi1.xgb.sp)"
echo "tail_b2_1_b_sn_v = $&v(xdut.xb2.xi1.xgb.sn)"
echo "tail_b2_2_a_sp_v = $&v(xdut.xb2.xi2.xga.sp)"
echo "tail_b2_2_a_sn_v = $&v(xdut.xb2.xi2.xga.sn)"
echo "tail_b2_2_b_sp_v = $&v(xdut.xb2.xi2.xgb.sp)"
echo "tail_b2_2_b_sn_v = $&v(xdut.xb2.xi2.xgb.sn)"
echo "tail_b3_1_a_sp_v = $&v(xdut.xb3.xi1.xga.sp)"
echo "tail_b3_1_a_sn_v = $&v(xdut.xb3.xi1.xga.sn)"
echo "tail_b3_1_b_sp_v = $&v(xdut.xb3.xi1.xgb.sp)"
echo "tail_b3_1_b_sn_v = $&v(xdut.xb3.xi1.xgb.sn)"
echo "tail_b3_2_a_sp_v = $&v(xdut.xb3.xi2.xga.sp)"
echo "tail_b3_2_a_sn_v = $&v(xdut.xb3.xi2.xga.sn)"
echo "tail_b3_2_b_sp_v = $&v(xdut.xb3.xi2.xgb.sp)"
echo "tail_b3_2_b_sn_v = $&v(xdut.xb3.xi2.xgb.sn)"
.endc
.end
