* load of a measured b3 node-1 integrator on the section's bias copy (section_bias.spice)
* node 2 takes node 1's outputs on n1p n1n, closed on itself and loaded as in the filter.
* p, b1 and b2 hang on node 2 in place of the b inputs of node 1, which the bench holds at
* cm_m, so that the bias copy carries seven integrators as in the filter.
XI2 n1p n1n o2n o2p o2p o2n cmo2 cmo2 vcas_m vtail_m vbp_m vbn_m vsdc_m vcm_m vdd 0 integrator
XC32_m o2p o2n 0 cap_b3_2
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Xlp_m o2p 0 cap_cmim w=18.21u l=18.21u
Xln_m o2n 0 cap_cmim w=18.21u l=18.21u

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
