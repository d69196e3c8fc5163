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
VSUM vs 0 0.62
RSUM vs vsum 20k
X2 vdd 0 c0 c1 c2 c3 c4 st vsum vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_tdac
CTH vth 0 2p
.control
tran 1n 3u
meas tran vloop find v(vth) at=0.9u
meas tran vdac find v(vth) at=3u
meas tran vtap find v(t22) at=3u
meas tran vcm find v(vcm) at=3u
meas tran vrefa find v(vrefa) at=3u
let vnear = vtap + 0.5m
meas tran t_settle when v(vth)=$&vnear fall=1
let settle_ns = (t_settle - 1.01u)*1e9
let tap_err_mv = (vdac - vtap)*1e3
print settle_ns tap_err_mv
.endc
.end
