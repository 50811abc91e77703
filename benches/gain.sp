* gain: loaded dc gain, gm and hd3 of the b3 node-1 integrator in place
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/benches/include/integrator_fixture.spice
.param code=13 fsig=5meg amp=37.5m

* common mode
Ecm cm 0 vcm 0 1

* p, b1 and b2 with their inputs at the common mode
* they load vsdc through their dividers. the vsdc replica is soft (36 mV for seven
* integrators at tt), so without them gm and the chosen code would shift.
XP cm cm pp pn vtail vcas vbp vbn vsdc vcm vdd 0 first_order
XB1 pp pn b1p b1n b1v1p b1v1n vtail vcas vbp vbn vsdc vcm vdd 0 biquad
XB2 b1p b1n b2p b2n b2v1p b2v1n vtail vcas vbp vbn vsdc vcm vdd 0 biquad
XCP pp pn 0 cap_p
XC11 b1v1p b1v1n 0 cap_b1_1
XC12 b1p b1n 0 cap_b1_2
XC21 b2v1p b2v1n 0 cap_b2_1
XC22 b2p b2n 0 cap_b2_2
Cw_pp pp 0 10f
Cw_pn pn 0 10f
Cw_b1p b1p 0 10f
Cw_b1n b1n 0 10f
Cw_b2p b2p 0 10f
Cw_b2n b2n 0 10f

* source for the integrator under test, 50 ohm per side around vcm
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50

* under test: b3 node 1, open loop with its b inputs at the common mode
* b3 has the highest q, so its gain matters most, and at node 1 opening the b inputs leaves
* the output load exactly as in the filter (its array and one input). without mismatch the
* output offset is zero, and a few millivolts of input offset times a gain near 30 would
* still be far from the rails, so the gain is read directly rather than from a closed loop.
XI1 ap an cm cm v1p v1n cm1 cm1 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC31 v1p v1n 0 cap_b3_1

* next stage: b3 node 2, closed on itself and loaded as in the filter
XI2 v1p v1n o2n o2p o2p o2n cm2 cm2 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC32 o2p o2n 0 cap_b3_2
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Xlp o2p 0 cap_cmim w=18.21u l=18.21u
Xln o2n 0 cap_cmim w=18.21u l=18.21u

* twin of the dut for gm and hd3, outputs held at the dut's operating point
* its dividers run from a buffered copy of vsdc, so the bias sees seven integrators
* exactly as in the filter. with the outputs held, the divider gates stay still and hd3
* is that of the cell alone, without help from output-signal-controlled degeneration.
Esdc vsdc_twin 0 vsdc 0 1
Vtp tsp cm dc 0 ac 0.5 sin(0 {amp} {fsig})
Vtn tsn cm dc 0 ac -0.5 sin(0 {-amp} {fsig})
Rtp tsp tap 50
Rtn tsn tan 50
XT tap tan cm cm tp tn cmt cmt vcas vtail vbp vbn vsdc_twin vcm vdd 0 integrator
Vhp tp 0 dc {vdd/2}
Vhn tn 0 dc {vdd/2}

.control
* code search on gm, which rises with the code
* lowest code at or above 0.85 mS (the design Gm of ip/cap_arrays.py), then the nearer of it and the code below
set lo = 0
set hi = 31
while $lo < $hi
  let mid = floor(($lo + $hi) / 2)
  set mid = "$&mid"
  alterparam code = $mid
  reset
  op
  alter vhp dc = $&v(v1p)
  alter vhn dc = $&v(v1n)
  ac lin 1 1k 1k
  let gm = mag(i(vhp) - i(vhn)) / (2 * mag(v(tap) - v(tan)))
  if gm < 0.85e-3
    let next = $mid + 1
    set lo = "$&next"
  else
    set hi = $mid
  end
end
set best = $lo
if $lo > 0
  alterparam code = $lo
  reset
  op
  alter vhp dc = $&v(v1p)
  alter vhn dc = $&v(v1n)
  ac lin 1 1k 1k
  let gm = mag(i(vhp) - i(vhn)) / (2 * mag(v(tap) - v(tan)))
  set gm_hi = "$&gm"
  let below = $lo - 1
  set below = "$&below"
  alterparam code = $below
  reset
  op
  alter vhp dc = $&v(v1p)
  alter vhn dc = $&v(v1n)
  ac lin 1 1k 1k
  let gm = mag(i(vhp) - i(vhn)) / (2 * mag(v(tap) - v(tan)))
  if abs(gm - 0.85e-3) < abs($gm_hi - 0.85e-3)
    set best = $below
  end
end
alterparam code = $best
reset
echo "code = $best"

* operating point
op
echo "vcm_v = $&v(vcm)"
echo "tail_a_sp_v = $&v(xi1.xga.sp)"
echo "tail_a_sn_v = $&v(xi1.xga.sn)"
echo "tail_b_sp_v = $&v(xi1.xgb.sp)"
echo "tail_b_sn_v = $&v(xi1.xgb.sn)"
alter vhp dc = $&v(v1p)
alter vhn dc = $&v(v1n)

* gain and gm at 1 kHz
* gm is the current into each hold source per volt across the twin's gates
ac lin 1 1k 1k
let a0_db = db((v(v1p) - v(v1n)) / (v(ap) - v(an)))
let gm_ms = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
echo "a0_db = $&a0_db"
echo "gm_ms = $&gm_ms"

* gm phase at 116 MHz
ac lin 1 116meg 116meg
let gm_phase_deg = 180 / pi * ph((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
echo "gm_phase_deg = $&gm_phase_deg"

* hd3 of the held twin, six periods with the last four for the fft
let period = 1 / 5e6
let tstep = period / 256
let tstop = 6 * period
let tstart = period
tran $&tstep $&tstop $&tstart $&tstep
write hd3.raw i(vhp) i(vhn)
.endc
.end
