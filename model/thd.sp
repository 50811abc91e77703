* model thd: model filter at 5 MHz and the best code, one transient for each amplitude
.include $PARAMS
.include $ROOT/model/first_order.spice
.include $ROOT/model/biquad.spice
.include $ROOT/model/outgmc7.spice
.include $ROOT/model/fixture.spice
.param amp=37.5m
.options method=gear reltol=1e-4

Vsp sp vcm dc 0 sin(0 {amp} 5meg)
Vsn sn vcm dc 0 sin(0 {-amp} 5meg)

.control
pre_osdi $OSDI
* as in benches/thd.sp: four settling periods, then four whole periods at 256 points each
let period = 1/5e6
let tstep = period/256
let tstop = 8*period
let tstart = 3*period
foreach a $AMPLITUDES
  alterparam amp = $a
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  write model_thd_{$a}.raw v(outp) v(outn)
end
.endc
.end
