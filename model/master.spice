* master_model: quadrature oscillator of two model integrators, both inputs of each on the loop
* c is the array per side; cx is what else hangs on a node (start capacitor, amplitude cell,
* squarer, hold switch and route); ctl carries the effective code against ref
.subckt master_model outp outn outqp outqn ctl ref params: c=5p cx=0.1p gneg=1m g3=0.1
N1 outqp outqn outqp outqn outp outn ref ctl outgmc7_integrator c={c} code=0
N2 outn outp outn outp outqp outqn ref ctl outgmc7_integrator c={c} code=0
Cxp outp ref {cx}
Cxn outn ref {cx}
Cxqp outqp ref {cx}
Cxqn outqn ref {cx}

* amplitude limit: a cubic negative conductance across each pair, so that the loss is cancelled
* at small signal and the amplitude settles where gneg - 3/4 g3 A^2 meets the loss
Bi outp outn I = -{gneg} * v(outp, outn) + {g3} * v(outp, outn) * v(outp, outn) * v(outp, outn)
Bq outqp outqn I = -{gneg} * v(outqp, outqn) + {g3} * v(outqp, outqn) * v(outqp, outqn) * v(outqp, outqn)
.ends master_model
