* gain: loaded dc gain, gm and hd3 of the b3 node-1 integrator in place, at the filter's code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.include $ROOT/benches/include/section_bias.spice
.param code=13 fsig=5meg amp=37.5m

* whole filter, for the code search
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* measured section: b3 on its own bias copy, with p, b1 and b2 so that the copy carries
* seven integrators as in the filter

* source for the integrator under test, 50 ohm per side around vcm
Vap asp cm_m dc 0 ac 0.5
Van asn cm_m dc 0 ac -0.5
Rap asp ap 50
Ran asn an 50

* under test: b3 node 1, open loop with its b inputs at the common mode
* b3 has the highest q, so its gain matters most, and at node 1 opening the b inputs leaves
* the output load exactly as in the filter (its array and one input). without mismatch the
* output offset is zero, and a few millivolts of input offset times a gain near 30 would
* still be far from the rails, so the gain is read directly rather than from a closed loop.
XI1 ap an cm_m cm_m v1p v1n cmo1 cmo1 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
XC31_m v1p v1n 0 cap_b3_1

* next stage: b3 node 2, closed on itself and loaded as in the filter
XI2 v1p v1n o2n o2p o2p o2n cmo2 cmo2 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
XC32_m o2p o2n 0 cap_b3_2
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Xlp_m o2p 0 cap_cmim w=18.21u l=18.21u
Xln_m o2n 0 cap_cmim w=18.21u l=18.21u

* p hangs on node 2 in place of the b inputs of node 1, which are held at cm_m above
XP_m o2p o2n pp_m pn_m vtail_m vcas_m vbp_m vbn_m vsdc_m vcm_m vdd 0 first_order
XB1_m pp_m pn_m b1p_m b1n_m b1v1p_m b1v1n_m vtail_m vcas_m vbp_m vbn_m vsdc_m vcm_m vdd 0 biquad
XB2_m b1p_m b1n_m b2p_m b2n_m b2v1p_m b2v1n_m vtail_m vcas_m vbp_m vbn_m vsdc_m vcm_m vdd 0 biquad
XCP_m pp_m pn_m 0 cap_p
XC11_m b1v1p_m b1v1n_m 0 cap_b1_1
XC12_m b1p_m b1n_m 0 cap_b1_2
XC21_m b2v1p_m b2v1n_m 0 cap_b2_1
XC22_m b2p_m b2n_m 0 cap_b2_2
Cw_pp_m pp_m 0 10f
Cw_pn_m pn_m 0 10f
Cw_b1p_m b1p_m 0 10f
Cw_b1n_m b1n_m 0 10f
Cw_b2p_m b2p_m 0 10f
Cw_b2n_m b2n_m 0 10f

* twin of the dut for gm and hd3, outputs held at the dut's operating point
* its dividers run from a buffered copy of vsdc_m, so the bias copy sees seven integrators
* exactly as in the filter. with the outputs held, the divider gates stay still and hd3
* is that of the cell alone, without help from output-signal-controlled degeneration.
Esdc vsdc_twin 0 vsdc_m 0 1
Vtp tsp cm_m dc 0 ac 0.5 sin(0 {amp} {fsig})
Vtn tsn cm_m dc 0 ac -0.5 sin(0 {-amp} {fsig})
Rtp tsp tap 50
Rtn tsn tan 50
XT tap tan cm_m cm_m tp tn cmt cmt vcas_m vtail_m vbp_m vbn_m vsdc_twin vcm_m vdd 0 integrator
Vhp tp 0 dc {vdd/2}
Vhn tn 0 dc {vdd/2}

.include $ROOT/benches/include/search.spice

.control
* operating point at the filter's code; bias lines of the copy beside the filter's
alter vsp acmag = 0
alter vsn acmag = 0
op
echo "vcm_v = $&v(vcm_m)"
echo "vsdc_v = $&v(vsdc_m)"
echo "vsdc_filter_v = $&v(xdut.vsdc)"
echo "vtail_v = $&v(vtail_m)"
echo "vtail_filter_v = $&v(xdut.vtail)"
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
