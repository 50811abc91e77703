* model codes: response of the model filter at every tuning code
.include $PARAMS
.include $ROOT/model/first_order.spice
.include $ROOT/model/biquad.spice
.include $ROOT/model/outgmc7.spice
.include $ROOT/model/fixture.spice

Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5

.control
pre_osdi $OSDI
foreach n $CODES
  alterparam code = $n
  reset
  ac dec 200 100k 300meg
  write model_code_{$n}.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
