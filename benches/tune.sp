* tune: outgmc7_tuned from reset to done, with the logic in d_cosim
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/ip/master.spice
.include $ROOT/ip/negative_conductance.spice
.include $ROOT/ip/squarer.spice
.include $ROOT/ip/cap_master.spice
.include $ROOT/ip/outgmc7_tuned.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/tuned.spice
* one run is about 10 us of the whole tuned filter at steps under 0.25 ns: klu, and a reltol of
* 1e-3 for this bench alone, take a third off the run time; the bench counts edges and reads
* levels, which the looser tolerance leaves alone (doc/design_review.rst)
.option klu reltol=1e-3

.model tune_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$VVP"]

.save v(done) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)
+ v(xdut.mip) v(xdut.min) v(xdut.mclki) v(xdut.men) i(vdd)

.control
set num_threads=1
* stop once done rises, then run on for the hold
stop when v(done) > $HALF
tran 0.25n $TSTOP 0 0.25n
let t_done = time[length(time) - 1]
echo "t_done = $&t_done"
let t_hold = t_done + $HOLD
delete all
stop when time > $&t_hold
resume
write tune.raw
.endc
.end
