* power: supply power of the idling filter at the best code, from a transient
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
* four periods of 5 MHz, the last two averaged
let period = 1/5e6
let tstep = period/100
let tstop = 4*period
let tstart = 2*period
set tstart = "$&tstart"
set tstop = "$&tstop"
tran $&tstep $&tstop

let idd = -i(vdd)
let pdd = v(vdd)*idd
meas tran idd_avg avg idd from=$tstart to=$tstop
meas tran pdd_avg avg pdd from=$tstart to=$tstop
let idd_ma = 1e3*idd_avg
let p_mw = 1e3*pdd_avg
echo "idd_ma = $&idd_ma"
echo "p_mw = $&p_mw"
.endc
.end
