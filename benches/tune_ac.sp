* tune ac: -3 dB cutoff of the whole filter at the code that the loop chose
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=$CODE

Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

.control
set num_threads=1
ac dec 200 1meg 200meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let rel = db(h) - db(h[0])
meas ac fc when rel=-3.0103
let fc_mhz = fc/1e6
echo "f3db_mhz = $&fc_mhz"
.endc
.end
