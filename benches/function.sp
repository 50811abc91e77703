* function: whole-filter gain for a 150 mVppd 5 MHz tone at the best code
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/first_order.spice
.include $ROOT/ip/biquad.spice
.include $ROOT/ip/outgmc7.spice
.include $ROOT/benches/include/filter.spice
.param code=13 fsig=5meg amp=37.5m

* 150 mVppd differential tone around vcm; ac drive for the code search
Vsp sp cm dc 0 ac 0.5 sin(0 {amp} {fsig})
Vsn sn cm dc 0 ac -0.5 sin(0 {-amp} {fsig})

.include $ROOT/benches/include/search.spice

.control
* eight periods of 5 MHz, the last two measured
let period = 1/5e6
let tstep = period/400
let tstop = 8*period
let tstart = 6*period
tran $&tstep $&tstop $&tstart
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran vopp pp vo
meas tran vipp pp vi
let gain = 20*log10(vopp/vipp)
echo "gain_db = $&gain"

* operating point at the chosen code
op
echo "vcm_v = $&v(vcm)"
* every tail drain; the integrator is its flat extracted netlist, so its nets are named xga_sp
echo "tail_p_a_sp_v = $&v(xdut.xp.xi.xga_sp)"
echo "tail_p_a_sn_v = $&v(xdut.xp.xi.xga_sn)"
echo "tail_p_b_sp_v = $&v(xdut.xp.xi.xgb_sp)"
echo "tail_p_b_sn_v = $&v(xdut.xp.xi.xgb_sn)"
echo "tail_b1_1_a_sp_v = $&v(xdut.xb1.xi1.xga_sp)"
echo "tail_b1_1_a_sn_v = $&v(xdut.xb1.xi1.xga_sn)"
echo "tail_b1_1_b_sp_v = $&v(xdut.xb1.xi1.xgb_sp)"
echo "tail_b1_1_b_sn_v = $&v(xdut.xb1.xi1.xgb_sn)"
echo "tail_b1_2_a_sp_v = $&v(xdut.xb1.xi2.xga_sp)"
echo "tail_b1_2_a_sn_v = $&v(xdut.xb1.xi2.xga_sn)"
echo "tail_b1_2_b_sp_v = $&v(xdut.xb1.xi2.xgb_sp)"
echo "tail_b1_2_b_sn_v = $&v(xdut.xb1.xi2.xgb_sn)"
echo "tail_b2_1_a_sp_v = $&v(xdut.xb2.xi1.xga_sp)"
echo "tail_b2_1_a_sn_v = $&v(xdut.xb2.xi1.xga_sn)"
echo "tail_b2_1_b_sp_v = $&v(xdut.xb2.xi1.xgb_sp)"
echo "tail_b2_1_b_sn_v = $&v(xdut.xb2.xi1.xgb_sn)"
echo "tail_b2_2_a_sp_v = $&v(xdut.xb2.xi2.xga_sp)"
echo "tail_b2_2_a_sn_v = $&v(xdut.xb2.xi2.xga_sn)"
echo "tail_b2_2_b_sp_v = $&v(xdut.xb2.xi2.xgb_sp)"
echo "tail_b2_2_b_sn_v = $&v(xdut.xb2.xi2.xgb_sn)"
echo "tail_b3_1_a_sp_v = $&v(xdut.xb3.xi1.xga_sp)"
echo "tail_b3_1_a_sn_v = $&v(xdut.xb3.xi1.xga_sn)"
echo "tail_b3_1_b_sp_v = $&v(xdut.xb3.xi1.xgb_sp)"
echo "tail_b3_1_b_sn_v = $&v(xdut.xb3.xi1.xgb_sn)"
echo "tail_b3_2_a_sp_v = $&v(xdut.xb3.xi2.xga_sp)"
echo "tail_b3_2_a_sn_v = $&v(xdut.xb3.xi2.xga_sn)"
echo "tail_b3_2_b_sp_v = $&v(xdut.xb3.xi2.xgb_sp)"
echo "tail_b3_2_b_sn_v = $&v(xdut.xb3.xi2.xgb_sn)"

* bias lines and the drain-source voltage of every bias stack device, with its saturation voltage
echo "vsdc_v = $&v(vsdc)"
echo "vcas_v = $&v(vcas)"
echo "vbp_v = $&v(vbp)"
echo "vtail_v = $&v(vtail)"
echo "vbn_v = $&v(vbn)"
echo "xpd_vds_v = $&@n.xdut.xbias.xpd.nsg13_lv_pmos[vds]"
echo "xpd_vdsat_v = $&@n.xdut.xbias.xpd.nsg13_lv_pmos[vdss]"
echo "xpt_vds_v = $&@n.xdut.xbias.xpt.nsg13_lv_pmos[vds]"
echo "xpt_vdsat_v = $&@n.xdut.xbias.xpt.nsg13_lv_pmos[vdss]"
echo "xnts_vds_v = $&@n.xdut.xbias.xnts.nsg13_lv_nmos[vds]"
echo "xnts_vdsat_v = $&@n.xdut.xbias.xnts.nsg13_lv_nmos[vdss]"
echo "xnt_vds_v = $&@n.xdut.xbias.xnt.nsg13_lv_nmos[vds]"
echo "xnt_vdsat_v = $&@n.xdut.xbias.xnt.nsg13_lv_nmos[vdss]"
echo "xpn_vds_v = $&@n.xdut.xbias.xpn.nsg13_lv_pmos[vds]"
echo "xpn_vdsat_v = $&@n.xdut.xbias.xpn.nsg13_lv_pmos[vdss]"
echo "xnn_vds_v = $&@n.xdut.xbias.xnn.nsg13_lv_nmos[vds]"
echo "xnn_vdsat_v = $&@n.xdut.xbias.xnn.nsg13_lv_nmos[vdss]"
echo "xni_vds_v = $&@n.xdut.xbias.xni.nsg13_lv_nmos[vds]"
echo "xni_vdsat_v = $&@n.xdut.xbias.xni.nsg13_lv_nmos[vdss]"
echo "xpi_vds_v = $&@n.xdut.xbias.xpi.nsg13_lv_pmos[vds]"
echo "xpi_vdsat_v = $&@n.xdut.xbias.xpi.nsg13_lv_pmos[vdss]"
echo "xpc_vds_v = $&@n.xdut.xbias.xpc.nsg13_lv_pmos[vds]"
echo "xpc_vdsat_v = $&@n.xdut.xbias.xpc.nsg13_lv_pmos[vdss]"
echo "xnc1_vds_v = $&@n.xdut.xbias.xnc1.nsg13_lv_nmos[vds]"
echo "xnc1_vdsat_v = $&@n.xdut.xbias.xnc1.nsg13_lv_nmos[vdss]"
echo "xpk_vds_v = $&@n.xdut.xbias.xpk.nsg13_lv_pmos[vds]"
echo "xpk_vdsat_v = $&@n.xdut.xbias.xpk.nsg13_lv_pmos[vdss]"
echo "xnk1_vds_v = $&@n.xdut.xbias.xnk1.nsg13_lv_nmos[vds]"
echo "xnk1_vdsat_v = $&@n.xdut.xbias.xnk1.nsg13_lv_nmos[vdss]"
echo "xnv_vds_v = $&@n.xdut.xbias.xnv.nsg13_lv_nmos[vds]"
echo "xnv_vdsat_v = $&@n.xdut.xbias.xnv.nsg13_lv_nmos[vdss]"
echo "xpv_vds_v = $&@n.xdut.xbias.xpv.nsg13_lv_pmos[vds]"
echo "xpv_vdsat_v = $&@n.xdut.xbias.xpv.nsg13_lv_pmos[vdss]"
echo "xps_vds_v = $&@n.xdut.xbias.xps.nsg13_lv_pmos[vds]"
echo "xps_vdsat_v = $&@n.xdut.xbias.xps.nsg13_lv_pmos[vdss]"
echo "xns1_vds_v = $&@n.xdut.xbias.xns1.nsg13_lv_nmos[vds]"
echo "xns1_vdsat_v = $&@n.xdut.xbias.xns1.nsg13_lv_nmos[vdss]"

* pair and cascode drain-source voltages of cell a in every integrator
let vds = v(xdut.xp.xi.xga_dp) - v(xdut.xp.xi.xga_sp)
echo "pair_p_vds_v = $&vds"
let vds = v(xdut.xb1.xi1.xga_dp) - v(xdut.xb1.xi1.xga_sp)
echo "pair_b1_1_vds_v = $&vds"
let vds = v(xdut.xb1.xi2.xga_dp) - v(xdut.xb1.xi2.xga_sp)
echo "pair_b1_2_vds_v = $&vds"
let vds = v(xdut.xb2.xi1.xga_dp) - v(xdut.xb2.xi1.xga_sp)
echo "pair_b2_1_vds_v = $&vds"
let vds = v(xdut.xb2.xi2.xga_dp) - v(xdut.xb2.xi2.xga_sp)
echo "pair_b2_2_vds_v = $&vds"
let vds = v(xdut.xb3.xi1.xga_dp) - v(xdut.xb3.xi1.xga_sp)
echo "pair_b3_1_vds_v = $&vds"
let vds = v(xdut.xb3.xi2.xga_dp) - v(xdut.xb3.xi2.xga_sp)
echo "pair_b3_2_vds_v = $&vds"
.endc
.end
