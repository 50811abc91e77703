* cmfb: common-mode loop margin and step overshoot of every integrator in the filter, codes 0 and 31
.include $ROOT/ip/integrator.spice
.include $ROOT/benches/include/integrator_fixture.spice
.param code=0

* the sections of outgmc7 are rebuilt from integrator instances so that every cmo-cmg
* joint can take a probe. each node keeps its own array, routes and the inputs that hang
* on it, and the bias lines carry all seven integrators. keep this in step with outgmc7.

* input, 50 ohm per side around the vcm pin, and the servo ahead of p
XVCM vcm vcmpin vcmpin iref vdd 0 vcm_buffer
Rvcm vcmpin 0 15k
Cvcm vcmpin 0 10p
Ecm cm 0 vcmpin 0 1
Vsp sp cm dc 0
Vsn sn cm dc 0
Rsp sp inp 50
Rsn sn inn 50
XIN inp inn fp fn fp fn vcm iref vdd 0 input_servo
Cw_fp fp 0 10f
Cw_fn fn 0 10f

* p
XIP fp fn pn pp pp pn cmo_p cmg_p vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XCP pp pn 0 cap_p
Cw_pp pp 0 10f
Cw_pn pn 0 10f

* b1
XI11 pp pn b1n b1p b1v1p b1v1n cmo_b1_1 cmg_b1_1 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XI12 b1v1p b1v1n b1n b1p b1p b1n cmo_b1_2 cmg_b1_2 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC11 b1v1p b1v1n 0 cap_b1_1
XC12 b1p b1n 0 cap_b1_2
Cw_b1p b1p 0 10f
Cw_b1n b1n 0 10f

* b2
XI21 b1p b1n b2n b2p b2v1p b2v1n cmo_b2_1 cmg_b2_1 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XI22 b2v1p b2v1n b2n b2p b2p b2n cmo_b2_2 cmg_b2_2 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC21 b2v1p b2v1n 0 cap_b2_1
XC22 b2p b2n 0 cap_b2_2
Cw_b2p b2p 0 10f
Cw_b2n b2n 0 10f

* b3 and the sampler
XI31 b2p b2n outn outp b3v1p b3v1n cmo_b3_1 cmg_b3_1 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XI32 b3v1p b3v1n outn outp outp outn cmo_b3_2 cmg_b3_2 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC31 b3v1p b3v1n 0 cap_b3_1
XC32 outp outn 0 cap_b3_2
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Xlp outp 0 cap_cmim w=18.21u l=18.21u
Xln outn 0 cap_cmim w=18.21u l=18.21u

* tian probes from cmo to cmg (Tian, Jackson, Cao and Sheng, "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001)
* T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)) with V = v(cmo) and I = i(vi_*), run 1 with
* vi at ac 1 and run 2 with ii at ac 1. the formula holds only with ii entering at the plus
* side of vi. on a two-pole loop loaded on both sides of the break it matched the return
* ratio of the loop's transconductor to 1e-13, and with ii on the minus side it did not.
Vi_p cmo_p cmg_p dc 0 ac 0
Ii_p 0 cmo_p dc 0 ac 0
Vi_b1_1 cmo_b1_1 cmg_b1_1 dc 0 ac 0
Ii_b1_1 0 cmo_b1_1 dc 0 ac 0
Vi_b1_2 cmo_b1_2 cmg_b1_2 dc 0 ac 0
Ii_b1_2 0 cmo_b1_2 dc 0 ac 0
Vi_b2_1 cmo_b2_1 cmg_b2_1 dc 0 ac 0
Ii_b2_1 0 cmo_b2_1 dc 0 ac 0
Vi_b2_2 cmo_b2_2 cmg_b2_2 dc 0 ac 0
Ii_b2_2 0 cmo_b2_2 dc 0 ac 0
Vi_b3_1 cmo_b3_1 cmg_b3_1 dc 0 ac 0
Ii_b3_1 0 cmo_b3_1 dc 0 ac 0
Vi_b3_2 cmo_b3_2 cmg_b3_2 dc 0 ac 0
Ii_b3_2 0 cmo_b3_2 dc 0 ac 0

* common-mode current steps, the same current into both outputs of one integrator
Ist_p_p 0 pp dc 0
Ist_p_n 0 pn dc 0
Ist_b1_1_p 0 b1v1p dc 0
Ist_b1_1_n 0 b1v1n dc 0
Ist_b1_2_p 0 b1p dc 0
Ist_b1_2_n 0 b1n dc 0
Ist_b2_1_p 0 b2v1p dc 0
Ist_b2_1_n 0 b2v1n dc 0
Ist_b2_2_p 0 b2p dc 0
Ist_b2_2_n 0 b2n dc 0
Ist_b3_1_p 0 b3v1p dc 0
Ist_b3_1_n 0 b3v1n dc 0
Ist_b3_2_p 0 outp dc 0
Ist_b3_2_n 0 outn dc 0

.save v(cmo_p) i(vi_p) v(cmo_b1_1) i(vi_b1_1) v(cmo_b1_2) i(vi_b1_2)
.save v(cmo_b2_1) i(vi_b2_1) v(cmo_b2_2) i(vi_b2_2) v(cmo_b3_1) i(vi_b3_1)
.save v(cmo_b3_2) i(vi_b3_2)
.save v(pp) v(pn) v(b1v1p) v(b1v1n) v(b1p) v(b1n) v(b2v1p) v(b2v1n) v(b2p) v(b2n)
.save v(b3v1p) v(b3v1n) v(outp) v(outn)

.control
set pm_deg = 1000
set overshoot_pct = -1
set nodes = ( p b1_1 b1_2 b2_1 b2_2 b3_1 b3_2 )
set plus = ( pp b1v1p b1p b2v1p b2p b3v1p outp )
set minus = ( pn b1v1n b1n b2v1n b2n b3v1n outn )

* 1 uA per output (0.25 % of the load current) with a 1 ns edge at 20 ns moves the common
* mode by about 1 to 2 mV, well inside the amplifier's linear range. B3 node 1 at code 31 is
* within 0.1 % of its final value 300 ns after the step, so the final value is the mean from
* 400 ns to 500 ns.
set t0 = 20n
set t1 = 21n
set istep = 1u
set tsettle = 400n
set tstop = 500n
foreach code 0 31
  alterparam code = $code
  reset
  foreach node p b1_1 b1_2 b2_1 b2_2 b3_1 b3_2
    * run 1, voltage injection
    alter vi_$node acmag = 1
    ac dec 20 1meg 3g
    set run1 = $curplot

    * run 2, current injection
    alter vi_$node acmag = 0
    alter ii_$node acmag = 1
    ac dec 20 1meg 3g
    alter ii_$node acmag = 0

    * loop gain and margin
    * a loop without a crossover fails the measure, and so the run.
    * the node-1 loops start near -180 degrees. opened at cmo, their common mode runs away
    * through the next integrator's a input and back into their own b input, which puts a
    * right-half-plane pole in T. the margin is still the angle from -1 at crossover, with the
    * crossover phase taken in (-360, 0] degrees so that a crossing past -180 reads negative.
    let v1 = {$run1}.v(cmo_$node)
    let i1 = {$run1}.i(vi_$node)
    let v2 = v(cmo_$node)
    let i2 = i(vi_$node)
    let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let t_db = db(t)
    let t_deg = 180 / pi * cph(t)
    meas ac fc when t_db=0 fall=1
    meas ac phase_fc find t_deg at=fc
    let pm = 180 + phase_fc
    let pm = pm - 360 * floor((pm + 180) / 360)
    echo "pm_{$node}_c{$code}_deg = $&pm"
    let fc_mhz = fc / 1e6
    if pm < $pm_deg
      set pm_deg = "$&pm"
      set fc_mhz = "$&fc_mhz"
      set worst = "$node at code $code"
    end
    destroy $run1
    destroy $curplot
  end

  * closed-loop common-mode steps, one position at a time, every loop closed
  * overshoot is the peak excursion of the output common mode beyond its final value, over
  * the final change from the value before the step, in percent. a step with no final change
  * has no overshoot to give, so it voids the run through a vector that does not exist.
  set k = 1
  repeat 7
    set node = $nodes[$k]
    set netp = $plus[$k]
    set netn = $minus[$k]
    alter ist_{$node}_p pwl = [ 0 0 $t0 0 $t1 $istep 1 $istep ]
    alter ist_{$node}_n pwl = [ 0 0 $t0 0 $t1 $istep 1 $istep ]
    tran 0.5n $tstop
    alter ist_{$node}_p pwl = [ 0 0 1 0 ]
    alter ist_{$node}_n pwl = [ 0 0 1 0 ]

    let cm = (v($netp) + v($netn)) / 2
    meas tran cm_start find cm at=$t0
    meas tran cm_end avg cm from=$tsettle to=$tstop
    let change = cm_end - cm_start
    if abs(change) < 10e-6
      echo "no final common-mode change at $node, code $code"
      let overshoot = no_final_change
    end
    let overshoot = 100 * vecmax((cm - cm_end) / change)
    let change_mv = 1e3 * change
    echo "overshoot_{$node}_c{$code}_pct = $&overshoot"
    echo "cm_step_{$node}_c{$code}_mv = $&change_mv"
    if overshoot > $overshoot_pct
      set overshoot_pct = "$&overshoot"
      set step_worst = "$node at code $code"
    end
    destroy $curplot
    let next = $k + 1
    set k = "$&next"
  end
end
echo "pm_deg = $pm_deg"
echo "fc_mhz = $fc_mhz"
echo "worst case: $worst"
echo "overshoot_pct = $overshoot_pct"
echo "worst step: $step_worst"
.endc
.end
