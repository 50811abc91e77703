* tune ac: -3 dB cutoff of the whole filter at the code that the loop chose, in hold
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/ip/master.spice
.include $ROOT/ip/negative_conductance.spice
.include $ROOT/ip/squarer.spice
.include $ROOT/ip/cap_master.spice
.include $ROOT/benches/include/filter.spice
.param code=$CODE

* the master and squarers off on the filter's lines, as outgmc7_tuned holds them after done;
* the held master's dividers load vsdc as the running master's do
Xmaster mip min mqp mqn 0 vtail vcas vbp vbn vsdc vcmref vdd 0 master
Xsi mip min mclki 0 vdd 0 squarer
Xsq mqp mqn mclkq 0 vdd 0 squarer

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
