* budget ac: response of a model filter variant with one model card per section
.include $PARAMS
.include $FILTER
.include $ROOT/model/fixture.spice
.option method=gear reltol=1e-4

Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5

.control
pre_osdi $OSDI
ac dec 200 100k 300meg
write $RAW v(inp) v(inn) v(outp) v(outn)
.endc
.end
