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

* measured section: b3 node 1 on its own bias copy (section_bias.spice), loaded by
* section_load.spice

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
XI1 ap an cm_m cm_m n1p n1n cmo1 cmo1 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
XC31_m n1p n1n 0 cap_b3_1

* next stage, and the rest of the filter on the bias copy
.include $ROOT/benches/include/section_load.spice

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
echo "vsdc_filter_v = $&v(vsdc)"
echo "vtail_v = $&v(vtail_m)"
echo "vtail_filter_v = $&v(vtail)"
alter vhp dc = $&v(n1p)
alter vhn dc = $&v(n1n)

* gain and gm at 1 kHz
* gm is the current into each hold source per volt across the twin's gates
ac lin 1 1k 1k
let a0_db = db((v(n1p) - v(n1n)) / (v(ap) - v(an)))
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
