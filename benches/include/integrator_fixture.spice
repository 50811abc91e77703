* integrator fixture: supply, reference, code pins, dac and bias lines
* the bias lines are vtail vcas vbp vbn vsdc vcm, as inside outgmc7
Vdd vdd 0 {vdd}

* reference: 10 uA with 1 Mohm in parallel
Iref 0 iref 10u
Rref iref 0 1meg

* code pins as static levels
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*floor(code/16)}

* tuning and bias; the dac sinks the load-line current from the bias diode on vbp
XDAC iref c0 c1 c2 c3 c4 vbp vdd 0 tune_dac
XBIAS iref vtail vcas vbp vbn vsdc vcm vdd 0 bias
