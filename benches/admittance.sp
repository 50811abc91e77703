* admittance: node admittance, gm and excess delay of the b3 node-1 integrator in place
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.include $ROOT/benches/include/section_bias.spice
.param code=13

* whole filter, for the code search
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5

* measured section: b3 node 1 on its own bias copy (section_bias.spice), loaded by
* section_load.spice

* under test: b3 node 1 without its array, open at its b inputs
Vmp msp cm_m dc 0 ac 0
Vmn msn cm_m dc 0 ac 0
Rmp msp map 50
Rmn msn man 50
XM1 map man cm_m cm_m m1p m1n cmo1 cmo1 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
Io m1n m1p dc 0 ac 0

* next stage, its inputs through zero-volt meters, and the rest of the filter on the bias copy
Vqp m1p n1p dc 0
Vqn m1n n1n dc 0
.include $ROOT/benches/include/section_load.spice

.include $ROOT/benches/include/search.spice

.control
* bias lines of the copy beside the filter's
op
echo "vsdc_v = $&v(vsdc_m)"
echo "vsdc_filter_v = $&v(vsdc)"
echo "vtail_v = $&v(vtail_m)"
echo "vtail_filter_v = $&v(vtail)"

* two runs at each frequency, the input driven and then a differential current into
* the outputs. together they give gm and the node admittance exactly, whatever the
* source impedance leaves on the input. conductance, gm and gain come from 1 kHz,
* capacitance and the phase of gm from 116 MHz (b3's w0).
alter vsp acmag = 0
alter vsn acmag = 0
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

  * per side: i(outp) = gm (v(ap) - v(an)) - y v(outp), with 1 A in from io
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
    let g_out_us = 1e6 * real(y_out)
    let gm_ms = 1e3 * real(gm)
    let a0_db = db(2 * vp1 / vin1)
    set g_out_us = "$&g_out_us"
    set gm_ms = "$&gm_ms"
    set a0_db = "$&a0_db"
  else
    let c_out_ff = 1e15 * imag(y_out) / w
    let c_in_ff = 1e15 * imag(y_in) / w
    let gm_phase_deg = 180 / pi * cph(gm)
    let tau_ps = -1e12 * gm_phase_deg / (360 * $f)
  end
end
echo "c_out_ff = $&c_out_ff"
echo "g_out_us = $g_out_us"
echo "c_in_ff = $&c_in_ff"
echo "gm_ms = $gm_ms"
echo "a0_db = $a0_db"
echo "gm_phase_deg = $&gm_phase_deg"
echo "tau_ps = $&tau_ps"
.endc
.end
