rc low-pass, raw files generated from this deck by tests/cases/make_cases.py
* differential 1k/1p low-pass (fc 159 MHz), 5 MHz tone for the transient

vinp inp 0 dc 0.6 ac 0.5 sin(0.6 0.1 5meg)
vinn inn 0 dc 0.6 ac -0.5 sin(0.6 -0.1 5meg)
rp inp outp 1k
cp outp 0 1p
rn inn outn 1k
cn outn 0 1p

.control
tran 3n 600n
ac dec 10 1meg 1g

* binary first, then ascii, each with the transient and the ac plot
setplot tran1
write rc_binary.raw v(inp) v(inn) v(outp) v(outn)
set appendwrite
setplot ac1
write rc_binary.raw v(inp) v(inn) v(outp) v(outn)

unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(inp) v(inn) v(outp) v(outn)
set appendwrite
setplot ac1
write rc_ascii.raw v(inp) v(inn) v(outp) v(outn)
.endc

.end
