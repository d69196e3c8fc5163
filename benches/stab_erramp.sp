* tm_erramp loop gain through the integrating capacitor
VDD vdd 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* sampling state, the sampling capacitor off the summing node
RPR vrefa pkref 1k
RPK vrefa pk 1k
RPW phw 0 100
VPR phr_s 0 {vdd}
RPR2 phr_s phr 100
X4 vdd 0 ibias pb vcm pk pkref phw phr vctrl tm_erramp
XL vctrl 0 cap_cmim w=9u l=9u
XCw3 vctrl 0 cparasitic c=20f

* Bias the integrator at DC through 1 Gohm and break the loop at the op amp input link.
RDC vctrl x4.vg 1g
VINJ x4.vgi x4.vg dc 0 ac 1

.control
op
ac dec 40 10 1g
let lg = -v(x4.vg)/v(x4.vgi)
let loop_db = db(lg)
let loop_ph = 180/pi*cph(lg)
meas ac loop_ugf_hz when loop_db=0
meas ac loop_phase find loop_ph at=$&loop_ugf_hz
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg
.endc
.end
