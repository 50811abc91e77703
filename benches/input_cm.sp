* input_cm: source levels, triode gate-source voltages and cell gm of section p at the best code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13

Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* held twin of p on the filter's gate lines
* every input and both outputs copy p's operating point, and its dividers run from a buffered
* copy of vsdc, so the twin adds no load to the bias. The hold sources take each cell's current.
Esdc vsdc_twin 0 vsdc 0 1
Eap tap0 0 xdut.fp 0 1
Ean tan0 0 xdut.fn 0 1
Ebp tbp0 0 xdut.pn 0 1
Ebn tbn0 0 xdut.pp 0 1
Vap tap tap0 dc 0 ac 0
Van tan tan0 dc 0 ac 0
Vbp tbp tbp0 dc 0 ac 0
Vbn tbn tbn0 dc 0 ac 0
XT tap tan tbp tbn tp tn cmt cmt vcas vtail vbp vbn vsdc_twin vcm vdd 0 integrator
Vhp tp 0 dc {vdd/2}
Vhn tn 0 dc {vdd/2}

.include $ROOT/benches/include/search.spice

.control
* section and filter gain at 1 kHz
ac lin 1 1k 1k
let p_gain = db((v(xdut.pp) - v(xdut.pn)) / (v(xdut.fp) - v(xdut.fn)))
let filter_gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "p_gain_db = $&p_gain"
echo "filter_gain_db = $&filter_gain"

* operating point of p
alter vsp acmag = 0
alter vsn acmag = 0
op
let input_cm = (v(inp) + v(inn)) / 2
let p_input_cm = (v(xdut.fp) + v(xdut.fn)) / 2
let output_cm = (v(xdut.pp) + v(xdut.pn)) / 2
let sdc = (v(xdut.xp.xi.sdcp) + v(xdut.xp.xi.sdcn)) / 2
let source_a = (v(xdut.xp.xi.xga_sp) + v(xdut.xp.xi.xga_sn)) / 2
let source_b = (v(xdut.xp.xi.xgb_sp) + v(xdut.xp.xi.xgb_sn)) / 2
let vgs_a = sdc - source_a
let vgs_b = sdc - source_b
echo "vcm_v = $&v(vcm)"
echo "vsdc_v = $&v(vsdc)"
echo "input_cm_v = $&input_cm"
echo "p_input_cm_v = $&p_input_cm"
echo "p_output_cm_v = $&output_cm"
echo "p_sdc_v = $&sdc"
echo "p_a_source_v = $&source_a"
echo "p_b_source_v = $&source_b"
echo "p_a_triode_vgs_v = $&vgs_a"
echo "p_b_triode_vgs_v = $&vgs_b"

* gm of each cell of the twin, current into the hold sources per volt across its gates
alter vhp dc = $&v(xdut.pp)
alter vhn dc = $&v(xdut.pn)
alter vap acmag = 0.5
alter van acmag = -0.5
ac lin 1 1k 1k
let gm_a = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tap) - v(tan))))
set gm_a = "$&gm_a"
alter vap acmag = 0
alter van acmag = 0
alter vbp acmag = 0.5
alter vbn acmag = -0.5
ac lin 1 1k 1k
let gm_b = 1e3 * mag((i(vhp) - i(vhn)) / (2 * (v(tbp) - v(tbn))))
let ratio = db($gm_a / gm_b)
echo "p_a_gm_ms = $gm_a"
echo "p_b_gm_ms = $&gm_b"
echo "p_gm_ratio_db = $&ratio"
.endc
.end
