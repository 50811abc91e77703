* model filter fixture: 50 ohm per side around vcm and the sampler loads, as in the
* transistor benches; the stimulus goes between sp, sn and vcm
Xf inp inn outp outn vcm outgmc7_model code={code}
Vcm vcm 0 {vcm}
Rsp sp inp 50
Rsn sn inn 50
Clp outp 0 {c_sampler}
Cln outn 0 {c_sampler}
