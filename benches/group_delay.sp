* group_delay: AC response of the whole filter at the best code, for the group-delay code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

.include $ROOT/benches/include/search.spice

.control
* 100 points per decade up to twice the cutoff
ac dec 100 100k 100meg
write group_delay.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
