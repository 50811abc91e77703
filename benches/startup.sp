* startup: integrator output common mode after a 1 us supply ramp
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
let tramp = 1e-6
let tstep = tramp/500
let tstop = 3*tramp
set tramp = "$&tramp"
set tstep = "$&tstep"
set tstop = "$&tstop"

* the best code first, then both ends of the range
set runs = ( $best 0 31 )
set first = 1
foreach run $runs
  if $first = 0
    alterparam code = $run
    reset
  end

  * supply, reference and code pins ramp together from 0 V, so a high bit
  * follows vdd as a pin tied to it would. the dc values drop to 0 so that
  * the transient starts from an operating point with everything off
  let vsup = @vdd[dc]
  let iin = @iref[dc]
  alter @vdd[pwl] = [ 0 0 $tramp $&vsup ]
  alter @vdd[dc] = 0
  alter @iref[pwl] = [ 0 0 $tramp $&iin ]
  alter @iref[dc] = 0

  * pins one by one: @$pin[dc] inside a foreach crashes ngspice 45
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

  save vdd vcm xdut.pp xdut.pn xdut.b1v1p xdut.b1v1n xdut.b1p xdut.b1n
  + xdut.b2v1p xdut.b2v1n xdut.b2p xdut.b2n xdut.b3v1p xdut.b3v1n outp outn
  + xdut.xp.xi.xga_sp xdut.xp.xi.xga_sn xdut.xp.xi.xgb_sp xdut.xp.xi.xgb_sn
  + xdut.xb1.xi1.xga_sp xdut.xb1.xi1.xga_sn xdut.xb1.xi1.xgb_sp xdut.xb1.xi1.xgb_sn
  + xdut.xb1.xi2.xga_sp xdut.xb1.xi2.xga_sn xdut.xb1.xi2.xgb_sp xdut.xb1.xi2.xgb_sn
  + xdut.xb2.xi1.xga_sp xdut.xb2.xi1.xga_sn xdut.xb2.xi1.xgb_sp xdut.xb2.xi1.xgb_sn
  + xdut.xb2.xi2.xga_sp xdut.xb2.xi2.xga_sn xdut.xb2.xi2.xgb_sp xdut.xb2.xi2.xgb_sn
  + xdut.xb3.xi1.xga_sp xdut.xb3.xi1.xga_sn xdut.xb3.xi1.xgb_sp xdut.xb3.xi1.xgb_sn
  + xdut.xb3.xi2.xga_sp xdut.xb3.xi2.xga_sn xdut.xb3.xi2.xgb_sp xdut.xb3.xi2.xgb_sn
  tran $tstep $tstop

  * output common mode of each integrator, named by the node it drives
  let last = length(time) - 1
  let vcm_end = v(vcm)[last]
  let err_p = 1e3*abs((v(xdut.pp)[last] + v(xdut.pn)[last])/2 - vcm_end)
  let err_b1_1 = 1e3*abs((v(xdut.b1v1p)[last] + v(xdut.b1v1n)[last])/2 - vcm_end)
  let err_b1_2 = 1e3*abs((v(xdut.b1p)[last] + v(xdut.b1n)[last])/2 - vcm_end)
  let err_b2_1 = 1e3*abs((v(xdut.b2v1p)[last] + v(xdut.b2v1n)[last])/2 - vcm_end)
  let err_b2_2 = 1e3*abs((v(xdut.b2p)[last] + v(xdut.b2n)[last])/2 - vcm_end)
  let err_b3_1 = 1e3*abs((v(xdut.b3v1p)[last] + v(xdut.b3v1n)[last])/2 - vcm_end)
  let err_b3_2 = 1e3*abs((v(outp)[last] + v(outn)[last])/2 - vcm_end)
  compose errs values $&err_p $&err_b1_1 $&err_b1_2 $&err_b2_1 $&err_b2_2 $&err_b3_1 $&err_b3_2
  let worst = vecmax(errs)

  if $first = 1
    echo "cm_err_mv = $&worst"
    echo "cm_err_p_mv = $&err_p"
    echo "cm_err_b1_1_mv = $&err_b1_1"
    echo "cm_err_b1_2_mv = $&err_b1_2"
    echo "cm_err_b2_1_mv = $&err_b2_1"
    echo "cm_err_b2_2_mv = $&err_b2_2"
    echo "cm_err_b3_1_mv = $&err_b3_1"
    echo "cm_err_b3_2_mv = $&err_b3_2"
    echo "vcm_v = $&vcm_end"
    * every tail drain; the integrator is its flat extracted netlist, so its nets are named xga_sp
    let drain = v(xdut.xp.xi.xga_sp)[last]
    echo "tail_p_a_sp_v = $&drain"
    let drain = v(xdut.xp.xi.xga_sn)[last]
    echo "tail_p_a_sn_v = $&drain"
    let drain = v(xdut.xp.xi.xgb_sp)[last]
    echo "tail_p_b_sp_v = $&drain"
    let drain = v(xdut.xp.xi.xgb_sn)[last]
    echo "tail_p_b_sn_v = $&drain"
    let drain = v(xdut.xb1.xi1.xga_sp)[last]
    echo "tail_b1_1_a_sp_v = $&drain"
    let drain = v(xdut.xb1.xi1.xga_sn)[last]
    echo "tail_b1_1_a_sn_v = $&drain"
    let drain = v(xdut.xb1.xi1.xgb_sp)[last]
    echo "tail_b1_1_b_sp_v = $&drain"
    let drain = v(xdut.xb1.xi1.xgb_sn)[last]
    echo "tail_b1_1_b_sn_v = $&drain"
    let drain = v(xdut.xb1.xi2.xga_sp)[last]
    echo "tail_b1_2_a_sp_v = $&drain"
    let drain = v(xdut.xb1.xi2.xga_sn)[last]
    echo "tail_b1_2_a_sn_v = $&drain"
    let drain = v(xdut.xb1.xi2.xgb_sp)[last]
    echo "tail_b1_2_b_sp_v = $&drain"
    let drain = v(xdut.xb1.xi2.xgb_sn)[last]
    echo "tail_b1_2_b_sn_v = $&drain"
    let drain = v(xdut.xb2.xi1.xga_sp)[last]
    echo "tail_b2_1_a_sp_v = $&drain"
    let drain = v(xdut.xb2.xi1.xga_sn)[last]
    echo "tail_b2_1_a_sn_v = $&drain"
    let drain = v(xdut.xb2.xi1.xgb_sp)[last]
    echo "tail_b2_1_b_sp_v = $&drain"
    let drain = v(xdut.xb2.xi1.xgb_sn)[last]
    echo "tail_b2_1_b_sn_v = $&drain"
    let drain = v(xdut.xb2.xi2.xga_sp)[last]
    echo "tail_b2_2_a_sp_v = $&drain"
    let drain = v(xdut.xb2.xi2.xga_sn)[last]
    echo "tail_b2_2_a_sn_v = $&drain"
    let drain = v(xdut.xb2.xi2.xgb_sp)[last]
    echo "tail_b2_2_b_sp_v = $&drain"
    let drain = v(xdut.xb2.xi2.xgb_sn)[last]
    echo "tail_b2_2_b_sn_v = $&drain"
    let drain = v(xdut.xb3.xi1.xga_sp)[last]
    echo "tail_b3_1_a_sp_v = $&drain"
    let drain = v(xdut.xb3.xi1.xga_sn)[last]
    echo "tail_b3_1_a_sn_v = $&drain"
    let drain = v(xdut.xb3.xi1.xgb_sp)[last]
    echo "tail_b3_1_b_sp_v = $&drain"
    let drain = v(xdut.xb3.xi1.xgb_sn)[last]
    echo "tail_b3_1_b_sn_v = $&drain"
    let drain = v(xdut.xb3.xi2.xga_sp)[last]
    echo "tail_b3_2_a_sp_v = $&drain"
    let drain = v(xdut.xb3.xi2.xga_sn)[last]
    echo "tail_b3_2_a_sn_v = $&drain"
    let drain = v(xdut.xb3.xi2.xgb_sp)[last]
    echo "tail_b3_2_b_sp_v = $&drain"
    let drain = v(xdut.xb3.xi2.xgb_sn)[last]
    echo "tail_b3_2_b_sn_v = $&drain"
  else
    echo "cm_err_code{$run}_mv = $&worst"
  end
  set first = 0
end
.endc
.end
