* vcm_buffer: load error, loop margin, step response and start-up of the vcm pin buffer
.include $ROOT/benches/include/integrator_fixture.spice
.param code=13

* two copies on the real vcmref, one bare and one with the largest stated load capacitance.
* each breaks its feedback with a tian probe (ii enters at the plus side of vi), and a
* small step can be put in series with its input
Vs_bare vcm in_bare dc 0
XBARE in_bare bare fb_bare iref vdd 0 vcm_buffer
Vi_bare bare fb_bare dc 0 ac 0
Ii_bare 0 bare dc 0 ac 0
Il_bare bare 0 dc 0

Vs_load vcm in_load dc 0
XLOAD in_load load fb_load iref vdd 0 vcm_buffer
Vi_load load fb_load dc 0 ac 0
Ii_load 0 load dc 0 ac 0
Il_load load 0 dc 0
Cl_load load 0 10p

.control
set isource = 50u
set isink = -40u

* error against vcmref with the load current drawn (positive) or pushed in (negative)
set loads = ( 0 $isource $isink )
set names = ( 0 source sink )
set k = 1
repeat 3
  alter il_bare dc = $loads[$k]
  op
  let err = 1e3 * (v(bare) - v(vcm))
  echo "err_{$names[$k]}_mv = $&err"
  destroy $curplot
  let next = $k + 1
  set k = "$&next"
end
alter il_bare dc = 0

* loop margin, bare and loaded, at each load current
set pm_deg = 1000
foreach copy bare load
  set k = 1
  repeat 3
    alter il_$copy dc = $loads[$k]
    alter vi_$copy acmag = 1
    ac dec 20 1k 3g
    set run1 = $curplot
    alter vi_$copy acmag = 0
    alter ii_$copy acmag = 1
    ac dec 20 1k 3g
    alter ii_$copy acmag = 0
    let v1 = {$run1}.v($copy)
    let i1 = {$run1}.i(vi_$copy)
    let v2 = v($copy)
    let i2 = i(vi_$copy)
    let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let t_db = db(t)
    let t_deg = 180 / pi * cph(t)
    let dc_db = t_db[0]
    meas ac fc when t_db=0 fall=1
    meas ac phase_fc find t_deg at=fc
    let pm = 180 + phase_fc
    let pm = pm - 360 * floor((pm + 180) / 360)
    let fc_mhz = fc / 1e6
    echo "pm_{$copy}_{$names[$k]}_deg = $&pm"
    echo "fc_{$copy}_{$names[$k]}_mhz = $&fc_mhz"
    echo "loop_gain_{$copy}_{$names[$k]}_db = $&dc_db"
    if pm < $pm_deg
      set pm_deg = "$&pm"
    end
    destroy $run1
    destroy $curplot
    let next = $k + 1
    set k = "$&next"
  end
  alter il_$copy dc = 0
end
echo "pm_deg = $pm_deg"

* closed-loop output impedance of the bare copy, no load current
alter ii_bare acmag = 1
ac dec 20 10k 1g
alter ii_bare acmag = 0
let zout = mag(v(bare))
meas ac zout_100k find zout at=100k
meas ac zout_1m find zout at=1meg
meas ac zout_10m find zout at=10meg
meas ac zout_50m find zout at=50meg
let zout_peak = vecmax(zout)
echo "zout_100k_ohm = $&zout_100k"
echo "zout_1m_ohm = $&zout_1m"
echo "zout_10m_ohm = $&zout_10m"
echo "zout_50m_ohm = $&zout_50m"
echo "zout_peak_ohm = $&zout_peak"
destroy $curplot

* 10 mV input step with a 1 ns edge, no load current
* overshoot is the peak excursion beyond the final value over the final change, in percent,
* and reads 0 for a response that never passes its final value
set overshoot_pct = 0
foreach copy bare load
  alter vs_$copy pwl = [ 0 0 100n 0 101n -10m 1 -10m ]
  tran 0.5n 1u
  alter vs_$copy pwl = [ 0 0 1 0 ]
  meas tran start find v($copy) at=100n
  meas tran final avg v($copy) from=800n to=1u
  let change = final - start
  let overshoot = 100 * vecmax((v($copy) - final) / change)
  let change_mv = 1e3 * change
  echo "step_{$copy}_mv = $&change_mv"
  echo "overshoot_{$copy}_pct = $&overshoot"
  if overshoot > $overshoot_pct
    set overshoot_pct = "$&overshoot"
  end
  destroy $curplot
end
echo "overshoot_pct = $overshoot_pct"

* start-up: supply, reference and code pins ramp together from 0 V over 1 us, as in the
* startup bench, with the largest load current drawn from the loaded copy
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
alter il_load pwl = [ 0 0 $tramp $isource ]
tran 1n 3u
let last = length(time) - 1
let err_bare = 1e3 * abs(v(bare)[last] - v(vcm)[last])
let err_load = 1e3 * abs(v(load)[last] - v(vcm)[last])
echo "startup_bare_mv = $&err_bare"
echo "startup_load_mv = $&err_load"
let worst = max(err_bare, err_load)
echo "startup_err_mv = $&worst"
.endc
.end
