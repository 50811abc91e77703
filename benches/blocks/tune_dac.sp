tune_dac code sweep and output compliance
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../ip/tune_dac.spice
.option method=gear reltol=1e-4

.param vdd=1.2
.param code=0
.param vout={vdd-0.55}
.csparam vtop={vdd}

vsupply vdd 0 {vdd}

* reference, 10 uA with 1 Mohm
iref 0 iref 10u
rref iref 0 1meg

* output held near the pmos diode level
vload load 0 {vout}
vmeter load iout 0

* code pins
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

xdac iref code0 code1 code2 code3 code4 iout vdd 0 tune_dac

.control
* results are kept in a plot of their own. writing into the const plot
* across reset corrupts memory in ngspice 45.
setplot new
set store = $curplot
let iout = vector(32)

* code sweep
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let sunk = i(vmeter)
  set last = $curplot
  setplot $store
  let iout[k] = {$last}.sunk
  let k = k + 1
end

* linearity, endpoint fit
let lsb = (iout[31] - iout[0])/31
let steps = iout[1,31] - iout[0,30]
let dnl = steps/lsb - 1
let inl = (iout - iout[0])/lsb - vector(32)
let iout_code0_ua = iout[0]*1e6
let iout_code31_ua = iout[31]*1e6
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
echo "iout_code0_ua = $&iout_code0_ua"
echo "iout_code31_ua = $&iout_code31_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"

* compliance at code 31, left set by the last pass
dc vload 0.45 $&vtop 0.01
let swept = i(vmeter)
let compliance_err_pct = 100*(vecmax(swept) - vecmin(swept))/{$store}.iout[31]
echo "compliance_err_pct = $&compliance_err_pct"
.endc

.end
