* offset: differential output offset and integrator common-mode errors at the best code, one mismatch sample per run
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

* input held at vcm; ac drive for the code search only
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

.include $ROOT/benches/include/search.spice

.control
op
let vos = 1e3*(v(outp) - v(outn))
echo "vos_mv = $&vos"

* offset that the input servo adds ahead of p, and the vcm pin against the internal vcmref
let servo_vos = 1e3*((v(xdut.fp) - v(xdut.fn)) - (v(inp) - v(inn)))
let vcm_err = 1e3*(v(vcm) - v(vcmref))
echo "servo_vos_mv = $&servo_vos"
echo "vcm_pin_err_mv = $&vcm_err"

* output common-mode error of each integrator, named by the node it drives
let err_p = 1e3*abs((v(xdut.pp) + v(xdut.pn))/2 - v(vcm))
let err_b1_1 = 1e3*abs((v(xdut.b1v1p) + v(xdut.b1v1n))/2 - v(vcm))
let err_b1_2 = 1e3*abs((v(xdut.b1p) + v(xdut.b1n))/2 - v(vcm))
let err_b2_1 = 1e3*abs((v(xdut.b2v1p) + v(xdut.b2v1n))/2 - v(vcm))
let err_b2_2 = 1e3*abs((v(xdut.b2p) + v(xdut.b2n))/2 - v(vcm))
let err_b3_1 = 1e3*abs((v(xdut.b3v1p) + v(xdut.b3v1n))/2 - v(vcm))
let err_b3_2 = 1e3*abs((v(outp) + v(outn))/2 - v(vcm))
compose errs values $&err_p $&err_b1_1 $&err_b1_2 $&err_b2_1 $&err_b2_2 $&err_b3_1 $&err_b3_2
let worst = vecmax(errs)
echo "cm_err_mv = $&worst"
echo "cm_err_p_mv = $&err_p"
echo "cm_err_b1_1_mv = $&err_b1_1"
echo "cm_err_b1_2_mv = $&err_b1_2"
echo "cm_err_b2_1_mv = $&err_b2_1"
echo "cm_err_b2_2_mv = $&err_b2_2"
echo "cm_err_b3_1_mv = $&err_b3_1"
echo "cm_err_b3_2_mv = $&err_b3_2"
.endc
.end
