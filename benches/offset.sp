* offset: differential output offset at the best code, one mismatch sample per run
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
.endc
.end
