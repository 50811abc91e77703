* noise: integrated differential output noise at the best code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

* sparse solver: klu gives wrong .noise results
.option sparse

* vsp is the input source that .noise refers to
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

.include $ROOT/benches/include/search.spice

* rhigh (r3_cmc) resistors are noisy in .noise. a lone 324 kohm rhigh gave
* 4kTR within 0.2 % at 10 MHz, so their small share here is real

.control
noise v(outp,outn) vsp dec 40 1k 100meg

* the integrated plot is current after the analysis; its number depends
* on the plots before it, so it is not named
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
