* model fit: the b3 node-1 integrator in place and a held twin, at the filter's code
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.include $ROOT/benches/include/section_bias.spice
.param code=13

* sparse solver: klu gives wrong .noise results
.option sparse

* whole filter, for the code search and the transistors' response
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* inputs at the output common mode of the integrators, where the filter holds every input
* but p's first pair. the outputs sit some millivolts off vcm, and the triode degeneration
* follows the pair's source level: with the inputs at vcm, a cell tied to its own outputs
* had 1.2 % less gm than the cell measured at ff_1v26_85
Bcmo cmo_m 0 v=(v(o2p)+v(o2n))/2

* measured section: b3 node 1 on its own bias copy, without its array, open at its b inputs
Vmp msp cmo_m dc 0 ac 0
Vmn msn cmo_m dc 0 ac 0
Rmp msp map 50
Rmn msn man 50
XM1 map man cmo_m cmo_m m1p m1n cmo1 cmo1 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
Io m1n m1p dc 0 ac 0
Vqp m1p n1p dc 0
Vqn m1n n1n dc 0
.include $ROOT/benches/include/section_load.spice

* held twin for the transfer curve and the noise current
* its source resistors are noiseless, so its output noise is the cell's own
Esdc vsdc_twin 0 vsdc_m 0 1
Vtp tsp cmo_m dc 0 ac 0
Etn tsn cmo_m tsp cmo_m -1
Rtp tsp tap 50 noisy=0
Rtn tsn tan 50 noisy=0
XT tap tan cmo_m cmo_m tp tn cmt cmt vcas_m vtail_m vbp_m vbn_m vsdc_twin vcm_m vdd 0 integrator
Vhp tp 0 dc {vdd/2}
Vhn tn 0 dc {vdd/2}
Hp ihp 0 vhp 1
Hn ihn 0 vhn 1

* one unit capacitor of the arrays, for the kit's capacitance at this corner
Vunit unit 0 dc 0 ac 0
Xunit unit 0 cap_cmim w=$UNIT_SIDE l=$UNIT_SIDE

.include $ROOT/benches/include/search.spice

.control
* the transistors' response at the filter's code
ac dec 200 100k 200meg
write filter_ac.raw v(inp) v(inn) v(outp) v(outn)

* node admittance and gm of the measured integrator, as in the admittance bench
alter vsp acmag = 0
alter vsn acmag = 0
op
echo "vcm_v = $&v(vcm_m)"
alter vhp dc = $&v(n1p)
alter vhn dc = $&v(n1n)
foreach f 1e3 116e6
  alter io acmag = 0
  alter vmp acmag = 0.5
  alter vmn acmag = -0.5
  ac lin 1 $f $f
  set drive = $curplot
  alter vmp acmag = 0
  alter vmn acmag = 0
  alter io acmag = 1
  ac lin 1 $f $f
  let vin1 = {$drive}.v(map) - {$drive}.v(man)
  let vp1 = ({$drive}.v(m1p) - {$drive}.v(m1n)) / 2
  let vin2 = v(map) - v(man)
  let vp2 = (v(m1p) - v(m1n)) / 2
  let gm = vp1 / (vin1 * vp2 - vin2 * vp1)
  let y_node = gm * vin1 / vp1
  let y_in = (i(vqp) - i(vqn)) / (2 * vp2)
  let y_out = y_node - y_in
  let w = 2 * pi * $f
  if $f < 1e6
    let go_us = 1e6 * real(y_out)
    let gm_ms = 1e3 * real(gm)
    set go_us = "$&go_us"
    set gm_ms = "$&gm_ms"
  else
    let c_out_ff = 1e15 * imag(y_out) / w
    let c_in_ff = 1e15 * imag(y_in) / w
    let gm_phase_deg = 180 / pi * cph(gm)
  end
end
echo "go_us = $go_us"
echo "gm_ms = $gm_ms"
echo "c_out_ff = $&c_out_ff"
echo "c_in_ff = $&c_in_ff"
echo "gm_phase_deg = $&gm_phase_deg"

* twin gm, gm phase and output conductance at the filter's code, the references of the code laws
alter io acmag = 0
alter vtp acmag = 0.5
ac lin 1 1e3 1e3
let gmt = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
echo "gm_twin_ms = $&gmt"
ac lin 1 116e6 116e6
let pht = 180 / pi * cph((i(vhp) - i(vhn)) / (v(tap) - v(tan)))
echo "phase_twin_deg = $&pht"
alter vtp acmag = 0
alter vhp acmag = 0.5
alter vhn acmag = -0.5
ac lin 1 1e3 1e3
let got = -1e6 * real(i(vhp) - i(vhn))
echo "go_twin_us = $&got"
alter vhp acmag = 0
alter vhn acmag = 0

* unit capacitor at 116 MHz
alter vunit acmag = 1
ac lin 1 116e6 116e6
let c_unit_ff = -1e15 * imag(i(vunit)) / (2 * pi * 116e6)
echo "c_unit_ff = $&c_unit_ff"
alter vunit acmag = 0

* twin transfer curve, -0.3 V to 0.3 V differential
dc vtp -0.15 0.15 0.005
let vd = v(tap) - v(tan)
let id = i(vhp) - i(vhn)
wrdata twin_dc.txt vd id

* twin output current noise, the source resistors silent
alter vtp acmag = 0.5
noise v(ihp,ihn) vtp dec 10 1k 100meg
echo "twin_noise_total = $&onoise_total"
setplot previous
wrdata twin_noise.txt onoise_spectrum
alter vtp acmag = 0

* the same across the codes, and the transistors' cutoff at the end codes
foreach c 0 8 16 24 31
  alterparam code = $c
  reset
  op
  alter vhp dc = $&v(n1p)
  alter vhn dc = $&v(n1n)
  alter vtp acmag = 0.5
  ac lin 1 1e3 1e3
  let gmc = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
  echo "gm_code{$c}_ms = $&gmc"
  ac lin 1 116e6 116e6
  let phc = 180 / pi * cph((i(vhp) - i(vhn)) / (v(tap) - v(tan)))
  echo "phase_code{$c}_deg = $&phc"
  alter vtp acmag = 0
  alter vhp acmag = 0.5
  alter vhn acmag = -0.5
  ac lin 1 1e3 1e3
  let goc = -1e6 * real(i(vhp) - i(vhn))
  echo "go_code{$c}_us = $&goc"
  alter vhp acmag = 0
  alter vhn acmag = 0
  if $c = 0 or $c = 31
    alter vsp acmag = 0.5
    alter vsn acmag = -0.5
    ac dec 100 1meg 300meg
    write filter_ac_code{$c}.raw v(inp) v(inn) v(outp) v(outn)
    alter vsp acmag = 0
    alter vsn acmag = 0
  end
end
.endc
.end
