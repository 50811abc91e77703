* master: quadrature master and squarers on the filter's gate lines at the best code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/ip/cap_master.spice
.include $ROOT/ip/negative_conductance.spice
.include $ROOT/ip/master.spice
.include $ROOT/ip/squarer.spice
.include $ROOT/benches/include/filter.spice
.param code=13
.param ton=50n

* input held at vcm; ac drive for the code search only
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* master and squarers on supplies of their own, so that their currents can be read
Vdm vddm 0 {vdd}
Vds vdds 0 {vdd}
Ven en 0 dc 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
Xm mp mn mqp mqn en vtail vcas vbp vbn vsdc vcm vddm 0 master
Xsi mp mn ck en vdds 0 squarer
Xsq mqp mqn ckq en vdds 0 squarer

.include $ROOT/benches/include/search.spice

.control
* slave cutoff at the best code
ac dec 200 1meg 200meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let rel = db(h) - db(h[0])
meas ac fc when rel=-3.0103
let f3db_mhz = fc/1e6
echo "f3db_mhz = $&f3db_mhz"

* en rises at ton; the last 450 ns are the settled window
let ton = 50e-9
let tstop = ton + 1.0e-6
let twin = tstop - 450e-9
let toff = ton - 30e-9
set ton = "$&ton"
set tstop = "$&tstop"
set twin = "$&twin"
set toff = "$&toff"
set f3db_mhz = "$&f3db_mhz"

set runs = ( $best 0 31 )
set first = 1
foreach run $runs
  if $first = 0
    alterparam code = $run
    reset
  end

  save mp mn mqp mqn ck ckq vsdc vcm vdd i(vdm) i(vds)
  tran 0.25n $tstop 0 0.25n

  let vhalf = v(vdd)[0]/2
  let vd = v(mp) - v(mn)
  let vq = v(mqp) - v(mqn)
  let env = sqrt(vd*vd + vq*vq)
  meas tran vd_max max vd from=$twin to=$tstop
  meas tran vd_min min vd from=$twin to=$tstop
  meas tran env_end avg env from=$twin to=$tstop
  let amp_mv = 1e3*(vd_max - vd_min)/2

  * start is the last time the envelope lies outside 10 % of its end value, so that a decaying
  * oscillation counts as late as a growing one; under 50 mV it never came
  let outside = abs(env - env_end) gt 0.1*env_end
  let t_settle = vecmax(outside*time)
  let start_ns = 1e9*(t_settle - $ton)
  if amp_mv < 50
    let start_ns = 1e6
  end

  if $first = 1
    * 20 periods of the in-phase clock, and the duty cycle of both clocks over them
    meas tran ta when v(ck)=$&vhalf rise=1 td=$twin
    meas tran tb when v(ck)=$&vhalf rise=21 td=$twin
    meas tran tqa when v(ckq)=$&vhalf rise=1 td=$twin
    meas tran tqb when v(ckq)=$&vhalf rise=21 td=$twin
    meas tran ck_avg avg v(ck) from=$&ta to=$&tb
    meas tran ckq_avg avg v(ckq) from=$&tqa to=$&tqb
    let freq_mhz = 20/(tb - ta)/1e6
    let ratio = freq_mhz/$f3db_mhz
    let duty_pct = 100*ck_avg/v(vdd)[0]
    let duty_q_pct = 100*ckq_avg/v(vdd)[0]

    * bias lines and supplies, en low just before ton against en high in the window
    meas tran vsdc_off avg v(vsdc) from=$toff to=$ton
    meas tran vsdc_on avg v(vsdc) from=$twin to=$tstop
    meas tran vcm_off avg v(vcm) from=$toff to=$ton
    meas tran vcm_on avg v(vcm) from=$twin to=$tstop
    meas tran im_off avg i(vdm) from=$toff to=$ton
    meas tran im_on avg i(vdm) from=$twin to=$tstop
    meas tran is_off avg i(vds) from=$toff to=$ton
    meas tran is_on avg i(vds) from=$twin to=$tstop
    let vsdc_shift_mv = 1e3*(vsdc_on - vsdc_off)
    let vcm_shift_mv = 1e3*(vcm_on - vcm_off)
    let idd_on_ua = -1e6*im_on
    let idd_off_ua = -1e6*im_off
    let idd_squarer_on_ua = -1e6*is_on
    let idd_squarer_off_ua = -1e6*is_off

    echo "freq_mhz = $&freq_mhz"
    echo "ratio = $&ratio"
    echo "amp_mv = $&amp_mv"
    echo "start_ns = $&start_ns"
    echo "duty_pct = $&duty_pct"
    echo "duty_q_pct = $&duty_q_pct"
    echo "vsdc_shift_mv = $&vsdc_shift_mv"
    echo "vcm_shift_mv = $&vcm_shift_mv"
    echo "idd_on_ua = $&idd_on_ua"
    echo "idd_off_ua = $&idd_off_ua"
    echo "idd_squarer_on_ua = $&idd_squarer_on_ua"
    echo "idd_squarer_off_ua = $&idd_squarer_off_ua"
  else
    echo "amp_code{$run}_mv = $&amp_mv"
    echo "start_code{$run}_ns = $&start_ns"
  end
  set first = 0
end
.endc
.end
