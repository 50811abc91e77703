* input_cm: section p against the input common mode, with a control filter that has no servo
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

* control: the filter as it was before the servo, on its own reference and bias, at the same
* code and cm_offset. its source common mode follows its own vcmref, which has no load.
Ictl 0 ctl_iref {iref_current}
Rctl ctl_iref 0 {iref_shunt}
XCDAC ctl_iref c0 c1 c2 c3 c4 ctl_vbp vdd 0 tune_dac
XCBIAS ctl_iref ctl_vtail ctl_vcas ctl_vbp ctl_vbn ctl_vsdc ctl_vcm vdd 0 bias
Ecm_ctl ctl_cmref 0 ctl_vcm 0 1
Vctl_offset ctl_cm ctl_cmref {cm_offset}
Vctl_sp ctl_sp ctl_cm dc 0 ac 0.5
Vctl_sn ctl_sn ctl_cm dc 0 ac -0.5
Rctl_sp ctl_sp ctl_inp 50
Rctl_sn ctl_sn ctl_inn 50
XCP ctl_inp ctl_inn ctl_pp ctl_pn ctl_vtail ctl_vcas ctl_vbp ctl_vbn ctl_vsdc ctl_vcm vdd 0 first_order
XCB1 ctl_pp ctl_pn ctl_b1p ctl_b1n ctl_b1v1p ctl_b1v1n ctl_vtail ctl_vcas ctl_vbp ctl_vbn ctl_vsdc ctl_vcm vdd 0 biquad
XCB2 ctl_b1p ctl_b1n ctl_b2p ctl_b2n ctl_b2v1p ctl_b2v1n ctl_vtail ctl_vcas ctl_vbp ctl_vbn ctl_vsdc ctl_vcm vdd 0 biquad
XCB3 ctl_b2p ctl_b2n ctl_outp ctl_outn ctl_b3v1p ctl_b3v1n ctl_vtail ctl_vcas ctl_vbp ctl_vbn ctl_vsdc ctl_vcm vdd 0 biquad
XCCP ctl_pp ctl_pn 0 cap_p
XCC11 ctl_b1v1p ctl_b1v1n 0 cap_b1_1
XCC12 ctl_b1p ctl_b1n 0 cap_b1_2
XCC21 ctl_b2v1p ctl_b2v1n 0 cap_b2_1
XCC22 ctl_b2p ctl_b2n 0 cap_b2_2
XCC31 ctl_b3v1p ctl_b3v1n 0 cap_b3_1
XCC32 ctl_outp ctl_outn 0 cap_b3_2
Cw_ctl_pp ctl_pp 0 10f
Cw_ctl_pn ctl_pn 0 10f
Cw_ctl_b1p ctl_b1p 0 10f
Cw_ctl_b1n ctl_b1n 0 10f
Cw_ctl_b2p ctl_b2p 0 10f
Cw_ctl_b2n ctl_b2n 0 10f
Cw_ctl_outp ctl_outp 0 10f
Cw_ctl_outn ctl_outn 0 10f
Xctl_lp ctl_outp 0 cap_cmim w=18.21u l=18.21u
Xctl_ln ctl_outn 0 cap_cmim w=18.21u l=18.21u

.include $ROOT/benches/include/search.spice

.control
* section and filter gain at 1 kHz
ac lin 1 1k 1k
let p_gain = db((v(xdut.pp) - v(xdut.pn)) / (v(xdut.fp) - v(xdut.fn)))
let filter_gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "p_gain_db = $&p_gain"
echo "filter_gain_db = $&filter_gain"
let p_gain = db((v(ctl_pp) - v(ctl_pn)) / (v(ctl_inp) - v(ctl_inn)))
let filter_gain = db((v(ctl_outp) - v(ctl_outn)) / (v(ctl_inp) - v(ctl_inn)))
echo "ctl_p_gain_db = $&p_gain"
echo "ctl_filter_gain_db = $&filter_gain"

* filter gain at the function bench's 5 MHz
ac lin 1 5meg 5meg
let filter_gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "filter_5m_gain_db = $&filter_gain"
let filter_gain = db((v(ctl_outp) - v(ctl_outn)) / (v(ctl_inp) - v(ctl_inn)))
echo "ctl_filter_5m_gain_db = $&filter_gain"

* operating point of p
alter vsp acmag = 0
alter vsn acmag = 0
alter vctl_sp acmag = 0
alter vctl_sn acmag = 0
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
let input_cm = (v(ctl_inp) + v(ctl_inn)) / 2
let sdc = (v(xcp.xi.sdcp) + v(xcp.xi.sdcn)) / 2
let source_a = (v(xcp.xi.xga_sp) + v(xcp.xi.xga_sn)) / 2
let source_b = (v(xcp.xi.xgb_sp) + v(xcp.xi.xgb_sn)) / 2
let vgs_a = sdc - source_a
let vgs_b = sdc - source_b
echo "ctl_vcm_v = $&v(ctl_vcm)"
echo "ctl_input_cm_v = $&input_cm"
echo "ctl_p_a_source_v = $&source_a"
echo "ctl_p_b_source_v = $&source_b"
echo "ctl_p_a_triode_vgs_v = $&vgs_a"
echo "ctl_p_b_triode_vgs_v = $&vgs_b"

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
