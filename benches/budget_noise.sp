* budget noise: integrated differential output noise at the best code, with every noise source's integrated share
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

* sparse solver: klu gives wrong .noise results
.option sparse

Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

.include $ROOT/benches/include/search.spice

* pts_per_summary of 1 keeps every source's own density, and the integrated plot
* then holds every source's integral beside onoise_total
.control
noise v(outp,outn) vsp dec 40 1k 100meg 1
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
write budget_noise.raw all
.endc
.end
