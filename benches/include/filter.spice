* filter fixture: dut, supply, reference, code pins, vcm load and sampler loads
* the stimulus goes between sp, sn and cm; cm follows the dut's vcm pin
Xdut inp inn outp outn vcm c0 c1 c2 c3 c4 iref vdd 0 vtail vcas vbp vbn vsdc vcmref outgmc7
Vdd vdd 0 {vdd}

* reference: 10 uA with 1 Mohm in parallel
.param iref_current=10u iref_shunt=1meg
Iref 0 iref {iref_current}
Rref iref 0 {iref_shunt}

* vcm load: 15 kohm to ground (33 to 48 uA over the corners) and 10 pF; vcm_push is a
* current pushed into the pin on top of it
.param vcm_load=15k vcm_push=0
Rvcm vcm 0 {vcm_load}
Cvcm vcm 0 10p
Ivcm 0 vcm {vcm_push}

* code pins as static levels
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*floor(code/16)}

* source impedance, 50 ohm per side, around vcm moved by cm_offset
.param cm_offset=0
Ecm cmref 0 vcm 0 1
Vcm_offset cm cmref {cm_offset}
Rsp sp inp 50
Rsn sn inn 50

* sampler loads, 500 fF per side
Xlp outp 0 cap_cmim w=18.21u l=18.21u
Xln outn 0 cap_cmim w=18.21u l=18.21u
