* tm_pwm window capacitance against V_TH
.param vdd=1.2
.param xa=0.25
.param tstart=2u tstop=6u
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vsup={vdd}

* supply, bias and the balanced sine at A = VDD/8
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
X2 vdd 0 ibias pb agc_p agc_n vth pwm tm_pwm
CL pwm 0 2p

* V_CFix in phase with agc_p, the bench AC switch and C_S of the loop bench
VCF cfix 0 sin(0 10 1.25meg)
SAC cfix cs pwm 0 acsw
CSOFF cfix cs 10p
VCS cs csb 0
CS csb 0 260p
.model acsw sw vt={vdd/2} vh=0.01 ron=1 roff=1e9

.control
* C_EQ at x and x + 0.1 A, and K_C between them
foreach xa 0.05 0.25 0.55
 echo "window_ceq: V_TH at vcm + $xa A and 0.1 A above"
 alterparam xa=$xa
 reset
 tran 0.2n $&tstop 0 0.5n
 let iq = i(vcs)*cos(2*pi*1.25e6*time)
 meas tran qlow integ iq from=$&tstart to=$&tstop
 let ceq_low = 2*qlow/(tstop - tstart)/(2*pi*1.25e6*10)
 set ceq_keep = $&ceq_low
 let xb = $xa + 0.1
 alterparam xa=$&xb
 reset
 tran 0.2n $&tstop 0 0.5n
 let iq = i(vcs)*cos(2*pi*1.25e6*time)
 meas tran qhigh integ iq from=$&tstart to=$&tstop
 let ceq_high = 2*qhigh/(tstop - tstart)/(2*pi*1.25e6*10)
 let ceq_pf = ceq_high*1e12
 let x_mid = $xa + 0.05
 let kc_nf_per_v = (ceq_high - $ceq_keep)/(0.1*vsup/8)*1e9
 let kc_plan_nf_per_v = 4/pi*sqrt(1 - x_mid*x_mid)*260e-12/(vsup/8)*1e9
 print x_mid ceq_pf kc_nf_per_v kc_plan_nf_per_v
end
.endc
.end
