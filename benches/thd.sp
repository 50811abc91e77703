* thd: whole filter at 150 mVppd and 5 MHz, best code; the spectrum is taken by meas.thd
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13 amp=37.5m

Vsp sp cm dc 0 ac 0.5 sin(0 {amp} 5meg)
Vsn sn cm dc 0 ac -0.5 sin(0 {-amp} 5meg)

.include $ROOT/benches/include/search.spice

.control
* four settling periods of 5 MHz, then four whole periods at 256 points each;
* saving starts a period early because the first saved point falls just after tstart
let period = 1/5e6
let tstep = period/256
let tstop = 8*period
let tstart = 3*period
tran $&tstep $&tstop $&tstart $&tstep
write thd.raw v(outp) v(outn)
.endc
.end
