* iref: pin voltage, cutoff and supply power against the reference current, at one code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* the code is searched with a clean 10 uA, without the fixture's 1 Mohm
.control
alterparam iref_shunt = 1e12
.endc

.include $ROOT/benches/include/search.spice

.control
* the same code at each reference current, then with the fixture's 10 uA and 1 Mohm
* the names start with a letter because set turns a word such as 9u9 into a number
set currents = ( 8u 9u 9.5u 9.9u 10u 10.1u 10.5u 11u 12u 10u )
set shunts = ( 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1meg )
set names = ( i8u0 i9u0 i9u5 i9u9 i10u0 i10u1 i10u5 i11u0 i12u0 shunt )
set fcs = ( )
set pins = ( )
set k = 1
repeat 10
  set name = $names[$k]
  alterparam iref_current = $currents[$k]
  alterparam iref_shunt = $shunts[$k]
  reset
  ac dec 200 1meg 200meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let rel = db(h) - db(h[0])
  meas ac fc when rel=-3.0103
  let fc_mhz = fc / 1e6
  set fc_{$name} = "$&fc_mhz"
  set fcs = ( $fcs $&fc_mhz )
  echo "f3db_{$name}_mhz = $&fc_mhz"
  destroy $curplot
  op
  let pin = v(iref)
  let power = -1e3 * v(vdd) * i(vdd)
  set pin_{$name} = "$&pin"
  set pins = ( $pins $&pin )
  set p_{$name} = "$&power"
  echo "pin_{$name}_v = $&pin"
  echo "p_{$name}_mw = $&power"
  destroy $curplot
  let next = $k + 1
  set k = "$&next"
end

* small-signal figures around 10 uA
let sens = 50 * ($fc_i10u1 - $fc_i9u9) / $fc_i10u0
let power_sens = 50 * ($p_i10u1 - $p_i9u9) / $p_i10u0
let rin = ($pin_i10u1 - $pin_i9u9) / 0.2e-6 / 1e3
echo "sens_pct_per_pct = $&sens"
echo "power_sens_pct_per_pct = $&power_sens"
echo "rin_kohm = $&rin"

* the fixture's 1 Mohm against a clean 10 uA
let shunt_pct = 100 * ($fc_shunt - $fc_i10u0) / $fc_i10u0
let shunt_power_pct = 100 * ($p_shunt - $p_i10u0) / $p_i10u0
echo "shunt_shift_pct = $&shunt_pct"
echo "shunt_power_pct = $&shunt_power_pct"

* source resistance that moves the cutoff by 0.5 %: it takes pin/R from the reference
let shunt_min = abs(sens) * $pin_i10u0 / (0.5 * 10e-6 / 100) / 1e6
echo "shunt_min_mohm = $&shunt_min"

* reference currents at which the cutoff of this code leaves 48.5 to 51.5 MHz, by linear
* interpolation between neighbouring currents of the sweep; none is printed within 8 to 12 uA
set k = 1
repeat 8
  let next = $k + 1
  set next = "$&next"
  let f0 = $fcs[$k]
  let f1 = $fcs[$next]
  let i0 = $currents[$k]
  let i1 = $currents[$next]
  let v0 = $pins[$k]
  let v1 = $pins[$next]
  set edges = ( 48.5 51.5 )
  set sides = ( lo hi )
  set j = 1
  repeat 2
    let edge = $edges[$j]
    if ((f0 - edge) * (f1 - edge) <= 0) & (f1 <> f0)
      let share = (edge - f0) / (f1 - f0)
      let at_ua = 1e6 * (i0 + share * (i1 - i0))
      let at_v = v0 + share * (v1 - v0)
      echo "hold_{$sides[$j]}_ua = $&at_ua"
      echo "hold_{$sides[$j]}_v = $&at_v"
    end
    let j1 = $j + 1
    set j = "$&j1"
  end
  set k = $next
end
.endc
.end
