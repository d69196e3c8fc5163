* tm_vga output common mode at the highest gain with 1 mV of sense
* The common-mode loop gain itself is taken in benches/stability.sp.
.param vdd=1.2
.param fsig=1.25meg

* supplies, bias and ladder
VDD vdd 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* sense input, 1 mV for the ripple run
VMIDS vmid_s 0 {vdd/2}
RMID vmid_s vmid 10
VSP sp_s vmid sin(0 1m {fsig})
RSP sp_s sense_p 200
RSN vmid sense_n 200

* highest gain
VCTL vc_s 0 0.15
RCTL vc_s vctrl 10k

X2 vdd 0 ibias pb vcm sense_p sense_n vctrl agc_p agc_n tm_vga

* comparators and wire as in the top
VTH vth_s 0 {vdd/2 + 0.5*vdd/8}
RTH vth_s vth 10k
X3 vdd 0 ibias pb agc_p agc_n vth pwm tm_pwm
CPWM pwm 0 2p
XWP agc_p 0 cparasitic c=40f
XWN agc_n 0 cparasitic c=40f

.csparam fsig={fsig}

.control
* check that the output common mode stays quiet with 1 mV at the input, two periods from 2 us
save v(agc_p) v(agc_n)
tran 0.5n 3.6u 0 0.5n
let cm = (v(agc_p) + v(agc_n))/2
meas tran cmmax max cm from=2u to=3.6u
meas tran cmmin min cm from=2u to=3.6u
let cm_ripple_mv = (cmmax - cmmin)*1e3
print cm_ripple_mv
.endc
.end
