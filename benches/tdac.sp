* tm_tdac tree and mux bench
.param vdd=1.2
VDD vdd 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
* code 10110 = 22, then strobe
VC0 c0 0 0
VC1 c1 0 {vdd}
VC2 c2 0 {vdd}
VC3 c3 0 0
VC4 c4 0 {vdd}
VST st 0 pwl(0 0 1u 0 1.01u {vdd})
* vsum below t0 first, then above t31, so the DAC settles in both directions
VSUM vs 0 {vdd/2 - 0.05}
RSUM vs vsum 20k
X2 vdd 0 c0 c1 c2 c3 c4 st vsum vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_tdac
CTH vth 0 2p
.csparam vsup={vdd}
.control
* rising settle from vsum below the tap range
tran 1n 3u
meas tran vloop find v(vth) at=0.9u
meas tran vdac find v(vth) at=3u
meas tran vtap find v(t22) at=3u
let vnear = vtap - 0.5m
meas tran t_rise when v(vth)=$&vnear rise=1
let settle_rise_ns = (t_rise - 1.01u)*1e9
let tap_err_mv = (vdac - vtap)*1e3
let loop_err_mv = (vloop - (vsup/2 - 0.05))*1e3
print settle_rise_ns tap_err_mv loop_err_mv

* falling settle from vsum above the tap range
alter vsum dc = vsup/2 + 0.15
tran 1n 3u
meas tran vdac2 find v(vth) at=3u
meas tran vtap2 find v(t22) at=3u
let vnear2 = vtap2 + 0.5m
meas tran t_fall when v(vth)=$&vnear2 fall=1
let settle_fall_ns = (t_fall - 1.01u)*1e9
let tap_err2_mv = (vdac2 - vtap2)*1e3
print settle_fall_ns tap_err2_mv
.endc
.end
