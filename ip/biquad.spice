* biquad: two-integrator loop; v1 is brought out for its array, outp and outn carry the other
.subckt biquad inp inn outp outn v1p v1n vtail vcas vbp vbn vsdc vcmref vdd vss
XI1 inp inn outn outp v1p v1n cm1 cm1 vcas vtail vbp vbn vsdc vcmref vdd vss integrator
XI2 v1p v1n outn outp outp outn cm2 cm2 vcas vtail vbp vbn vsdc vcmref vdd vss integrator
.ends biquad
