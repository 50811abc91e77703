* tuned fixture: outgmc7_tuned with supply, reference, clock, reset and sampler loads
* inputs held at vcm through 50 ohm per side, auto high, code_in at 0
Xdut inp inn outp outn vcm 0 0 0 0 0 iref clk_ref rst_n 0 auto done vdd 0 outgmc7_tuned
Vdd vdd 0 {vdd}

* reference: 10 uA with 1 Mohm in parallel
Iref 0 iref 10u
Rref iref 0 1meg

* 25 MHz reference clock with 0.2 ns edges, and reset released at 0.1 us
Vclk clk_ref 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
Vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
Vauto auto 0 {vdd}

* vcm load as in the filter fixture: 15 kohm to ground and 10 pF
Rvcm vcm 0 15k
Cvcm vcm 0 10p

Ecm cm 0 vcm 0 1
Rsp cm inp 50
Rsn cm inn 50

* sampler loads, 500 fF per side
Xlp outp 0 cap_cmim w=18.21u l=18.21u
Xln outn 0 cap_cmim w=18.21u l=18.21u
