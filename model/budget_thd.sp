* budget thd: model filter variant at 150 mVppd and 5 MHz; the spectrum is taken by meas.thd
.include $PARAMS
.include $FILTER
.include $ROOT/model/fixture.spice
.option method=gear reltol=1e-4
.param amp=37.5m

Vsp sp vcm dc 0 sin(0 {amp} 5meg)
Vsn sn vcm dc 0 sin(0 {-amp} 5meg)

* four settling periods, then four whole periods at 256 points each, as in benches/thd.sp
.control
pre_osdi $OSDI
let period = 1/5e6
let tstep = period/256
let tstop = 8*period
let tstart = 3*period
tran $&tstep $&tstop $&tstart $&tstep
write $RAW v(outp) v(outn)
.endc
.end
