* core_gain: loaded dc gain and gm of the drawn integrator at b3 node 1, probed at its ports only
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/tune_dac.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/cap_p.spice
.include $ROOT/ip/cap_b1_1.spice
.include $ROOT/ip/cap_b1_2.spice
.include $ROOT/ip/cap_b2_1.spice
.include $ROOT/ip/cap_b2_2.spice
.include $ROOT/ip/cap_b3_1.spice
.include $ROOT/ip/cap_b3_2.spice
.include $ROOT/benches/include/integrator_fixture.spice
.param code=13

* common mode
Ecm cm 0 vcm 0 1

* p, b1 and b2 with their inputs at the common mode, so that vsdc carries the dividers of
* every integrator of the filter (its replica is soft, and the code would shift without them)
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

* source, 50 ohm per side around vcm
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50

* under test: b3 node 1, open loop with its b inputs at the common mode, loaded by its array
* and one input of node 2 exactly as in the filter
XI1 ap an cm cm v1p v1n cm1 cm1 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC31 v1p v1n 0 cap_b3_1

* next stage: b3 node 2, closed on itself, with its array and the sampler
XI2 v1p v1n o2n o2p o2p o2n cm2 cm2 vcas vtail vbp vbn vsdc vcm vdd 0 integrator
XC32 o2p o2n 0 cap_b3_2
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Xlp o2p 0 cap_cmim w=18.21u l=18.21u
Xln o2n 0 cap_cmim w=18.21u l=18.21u

* twin of the device under test for gm, outputs held at its operating point; its dividers
* run from a buffered copy of vsdc, so the bias sees the filter's load alone
Esdc vsdc_twin 0 vsdc 0 1
Vtp tsp cm dc 0 ac 0.5
Vtn tsn cm dc 0 ac -0.5
Rtp tsp tap 50
Rtn tsn tan 50
XT tap tan cm cm tp tn cmt cmt vcas vtail vbp vbn vsdc_twin vcm vdd 0 integrator
Vhp tp 0 dc {vdd/2}
Vhn tn 0 dc {vdd/2}

.control
* code search on gm, which rises with the code: the lowest code at or above 0.85 mS
* (the design Gm of ip/cap_arrays.py), then the nearer of it and the code below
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

* operating point at the chosen code
op
echo "vcm_v = $&v(vcm)"
let out_cm_v = (v(v1p) + v(v1n)) / 2
echo "out_cm_v = $&out_cm_v"
alter vhp dc = $&v(v1p)
alter vhn dc = $&v(v1n)

* gain and gm at 1 kHz; gm is the current into each hold source per volt across the twin's gates
ac lin 1 1k 1k
let a0_db = db((v(v1p) - v(v1n)) / (v(ap) - v(an)))
let gm_ms = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
echo "a0_db = $&a0_db"
echo "gm_ms = $&gm_ms"

* gm phase at 116 MHz
ac lin 1 116meg 116meg
let gm_phase_deg = 180 / pi * ph((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
echo "gm_phase_deg = $&gm_phase_deg"
.endc
.end
