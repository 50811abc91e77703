* own dac and bias for a measured section beside the whole filter
* it shares the supply and code pins of filter.spice, so both copies follow the same code.
* its lines are vtail_m vcas_m vbp_m vbn_m vsdc_m vcm_m, and cm_m follows vcm_m
Iref_m 0 iref_m 10u
Rref_m iref_m 0 1meg
XDAC_m iref_m c0 c1 c2 c3 c4 vbp_m vdd 0 tune_dac
XBIAS_m iref_m vtail_m vcas_m vbp_m vbn_m vsdc_m vcm_m vdd 0 bias
Ecm_m cm_m 0 vcm_m 0 1
