* cutoff: -3 dB frequency of the whole filter at the best code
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
ac dec 200 1meg 200meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let rel = db(h) - db(h[0])
meas ac fc when rel=-3.0103
let fc_mhz = fc/1e6
let dc_db = db(h[0])
echo "f3db_mhz = $&fc_mhz"
echo "dc_gain_db = $&dc_db"
.endc
.end
