* tm_pwm window bench
.param vdd=1.2
.param xa=0.5
VDD vdd 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
VAP ap 0 sin({vdd/2} {vdd/8} 1.25meg)
VAN an 0 sin({vdd/2} {-vdd/8} 1.25meg)
RAP ap agc_p 1k
RAN an agc_n 1k
VTH vths 0 {vdd/2 + xa*vdd/8}
RTH vths vth 10k
VPWM vdd vdd_pwm 0
X2 vdd_pwm 0 ibias pb agc_p agc_n vth pwm tm_pwm
CL pwm 0 2p
.csparam xa={xa}
.csparam vsup={vdd}
.control
tran 0.2n 8u 0 0.5n
meas tran duty avg v(pwm) from=4u to=8u
let duty_pct = 100*duty/vsup
let expect_pct = 100*2/pi*atan(xa/sqrt(1-xa*xa))
let duty_err_pct = duty_pct - expect_pct
let vhalf = vsup/2
let vcross = vsup/2 + xa*vsup/8

* window centre against the zero crossing of ap
meas tran tup when v(pwm)=$&vhalf rise=1 from=4u
meas tran tdn when v(pwm)=$&vhalf fall=1 from=$&tup
meas tran tzc when v(ap)=$&vhalf cross=1 from=$&tup
let lag_ns = ((tup+tdn)/2 - tzc)*1e9

* take each edge against the input crossing that makes it
* Comparator A opens the first window and closes the second, comparator B the reverse.
meas tran tpf when v(ap)=$&vcross fall=1 from=4u
meas tran tnr when v(an)=$&vcross rise=1 from=$&tpf
meas tran tnf when v(an)=$&vcross fall=1 from=$&tnr
meas tran tpr when v(ap)=$&vcross rise=1 from=$&tnf
meas tran wo1 when v(pwm)=$&vhalf rise=1 from=$&tpf
meas tran wc1 when v(pwm)=$&vhalf fall=1 from=$&tnr
meas tran wo2 when v(pwm)=$&vhalf rise=1 from=$&tnf
meas tran wc2 when v(pwm)=$&vhalf fall=1 from=$&tpr
let open_a_ns = (wo1 - tpf)*1e9
let close_b_ns = (wc1 - tnr)*1e9
let open_b_ns = (wo2 - tnf)*1e9
let close_a_ns = (wc2 - tpr)*1e9
let delays = vector(4)
let delays[0] = open_a_ns
let delays[1] = open_b_ns
let delays[2] = close_a_ns
let delays[3] = close_b_ns
let delay_ns = vecmax(delays)
let skew_ns = vecmax(delays) - vecmin(delays)

* supply current of tm_pwm alone
meas tran iavg avg i(vpwm) from=4u to=8u
let idd_ua = iavg*1e6
print duty_pct expect_pct duty_err_pct lag_ns
print open_a_ns open_b_ns close_a_ns close_b_ns delay_ns skew_ns idd_ua
.endc
.end
