* first_order: real pole, one integrator with unity feedback; its array hangs on outp and outn
.subckt first_order inp inn outp outn vtail vcas vbp vbn vsdc vcmref vdd vss
XI inp inn outn outp outp outn cm cm vcas vtail vbp vbn vsdc vcmref vdd vss integrator
.ends first_order
