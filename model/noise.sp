* model noise: integrated differential output noise of the model filter, 1 kHz to 100 MHz
.include $PARAMS
.include $ROOT/model/first_order.spice
.include $ROOT/model/biquad.spice
.include $ROOT/model/outgmc7.spice
.include $ROOT/model/fixture.spice

Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5

.control
pre_osdi $OSDI
noise v(outp,outn) vsp dec 40 1k 100meg
let vn = 1e6 * onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
