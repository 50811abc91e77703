* input_servo: loop margin, step response, range and start-up of the input common-mode servo
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/benches/include/integrator_fixture.spice
.param code=13

* driver, 50 ohm per side around vcm, common mode moved by vcmo
Ecm cm0 0 vcm 0 1
Vcmo cm cm0 dc 0
Rsp cm inp 50
Rsn cm inn 50

* servo with p and its array as the load, the sense lines broken by tian probes
* vr puts a small step on the servo's reference
Vr vcm vref dc 0
XIN inp inn fp fn sensep sensen vref iref vdd 0 input_servo
XP fp fn pp pn vtail vcas vbp vbn vsdc vcm vdd 0 first_order
XCP pp pn 0 cap_p
Cw_pp pp 0 10f
Cw_pn pn 0 10f

* the same probe on both lines drives the common-mode half circuit, so the usual formula
* on one side gives the common-mode loop gain. ii enters at the plus side of vi.
Vi_p fp sensep dc 0 ac 0
Vi_n fn sensen dc 0 ac 0
Ii_p 0 fp dc 0 ac 0
Ii_n 0 fn dc 0 ac 0

.control
* loop gain at the operating point
alter vi_p acmag = 1
alter vi_n acmag = 1
ac dec 20 1k 3g
set run1 = $curplot
alter vi_p acmag = 0
alter vi_n acmag = 0
alter ii_p acmag = 1
alter ii_n acmag = 1
ac dec 20 1k 3g
alter ii_p acmag = 0
alter ii_n acmag = 0
let v1 = {$run1}.v(fp)
let i1 = {$run1}.i(vi_p)
let v2 = v(fp)
let i2 = i(vi_p)
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let dc_db = t_db[0]
meas ac fc when t_db=0 fall=1
meas ac phase_fc find t_deg at=fc
let pm = 180 + phase_fc
let pm = pm - 360 * floor((pm + 180) / 360)
let fc_mhz = fc / 1e6
echo "loop_gain_db = $&dc_db"
echo "pm_deg = $&pm"
echo "fc_mhz = $&fc_mhz"
destroy $run1
destroy $curplot

* range: p's input common mode against vcmref with the driver moved, and the sink current
set offsets = ( -0.1 -0.075 -0.05 0 0.05 0.075 0.1 )
set names = ( m100 m75 m50 0 p50 p75 p100 )
set k = 1
repeat 7
  set offset = $offsets[$k]
  set name = $names[$k]
  alter vcmo dc = $offset
  op
  let err = 1e3 * ((v(fp) + v(fn)) / 2 - v(vref))
  let sink = 1e6 * @n.xin.xnkp.nsg13_lv_nmos[ids]
  echo "err_{$name}_mv = $&err"
  echo "sink_{$name}_ua = $&sink"
  destroy $curplot
  let next = $k + 1
  set k = "$&next"
end
alter vcmo dc = 0

* 10 mV reference step with a 1 ns edge
* overshoot is the peak excursion beyond the final value over the final change, in percent
alter vr pwl = [ 0 0 100n 0 101n -10m 1 -10m ]
tran 0.5n 1u
alter vr pwl = [ 0 0 1 0 ]
let cm = (v(fp) + v(fn)) / 2
meas tran start find cm at=100n
meas tran final avg cm from=800n to=1u
let change = final - start
let change_mv = 1e3 * change
let overshoot = 100 * vecmax((cm - final) / change)
echo "step_mv = $&change_mv"
echo "overshoot_pct = $&overshoot"
destroy $curplot

* start-up: supply, reference and code pins ramp together from 0 V over 1 us, as in the
* startup bench, with the driver 50 mV above vcmref
alter vcmo dc = 0.05
let tramp = 1e-6
set tramp = "$&tramp"
let vsup = @vdd[dc]
let iin = @iref[dc]
alter @vdd[pwl] = [ 0 0 $tramp $&vsup ]
alter @vdd[dc] = 0
alter @iref[pwl] = [ 0 0 $tramp $&iin ]
alter @iref[dc] = 0
let level0 = @vc0[dc]
let level1 = @vc1[dc]
let level2 = @vc2[dc]
let level3 = @vc3[dc]
let level4 = @vc4[dc]
alter @vc0[pwl] = [ 0 0 $tramp $&level0 ]
alter @vc1[pwl] = [ 0 0 $tramp $&level1 ]
alter @vc2[pwl] = [ 0 0 $tramp $&level2 ]
alter @vc3[pwl] = [ 0 0 $tramp $&level3 ]
alter @vc4[pwl] = [ 0 0 $tramp $&level4 ]
alter @vc0[dc] = 0
alter @vc1[dc] = 0
alter @vc2[dc] = 0
alter @vc3[dc] = 0
alter @vc4[dc] = 0
tran 1n 3u
let last = length(time) - 1
let err = 1e3 * abs((v(fp)[last] + v(fn)[last]) / 2 - v(vref)[last])
echo "startup_err_mv = $&err"
.endc
.end
