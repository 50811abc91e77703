* budget offset: differential dc level at every section output at the best code, one mismatch sample per run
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
op
let lev_p = 1e3*(v(xdut.pp) - v(xdut.pn))
let lev_b1 = 1e3*(v(xdut.b1p) - v(xdut.b1n))
let lev_b2 = 1e3*(v(xdut.b2p) - v(xdut.b2n))
let lev_out = 1e3*(v(outp) - v(outn))
echo "lev_p_mv = $&lev_p"
echo "lev_b1_mv = $&lev_b1"
echo "lev_b2_mv = $&lev_b2"
echo "lev_out_mv = $&lev_out"

* the next op opens a new plot, so the levels are kept as variables
set lp = "$&lev_p"
set lb1 = "$&lev_b1"
set lb2 = "$&lev_b2"
set lout = "$&lev_out"

* a 1 mV differential input step gives each section's dc gain in this sample
alter vsp dc = 0.5m
alter vsn dc = -0.5m
op
let step_in = 1e3*(v(inp) - v(inn))
let step_p = 1e3*(v(xdut.pp) - v(xdut.pn)) - $lp
let step_b1 = 1e3*(v(xdut.b1p) - v(xdut.b1n)) - $lb1
let step_b2 = 1e3*(v(xdut.b2p) - v(xdut.b2n)) - $lb2
let step_out = 1e3*(v(outp) - v(outn)) - $lout
echo "step_in_mv = $&step_in"
echo "step_p_mv = $&step_p"
echo "step_b1_mv = $&step_b1"
echo "step_b2_mv = $&step_b2"
echo "step_out_mv = $&step_out"
.endc
.end
