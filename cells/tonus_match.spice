* tonus_match
.subckt tonus_match VDD VSS IBIAS SENSE_P SENSE_N DRIVE_P DRIVE_N PWM RSTN TSTROBE
+ TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 XORQ DRVQ

* bias and ladder
X1 VDD VSS IBIAS pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* automatic gain control
X2 VDD VSS IBIAS pb vcm SENSE_P SENSE_N vctrl agc_p agc_n tm_vga
X3 VDD VSS IBIAS pb vcm agc_p sq_s vrefa pk pkref phw phr tm_peak
X4 VDD VSS IBIAS pb vcm pk pkref phw phr vctrl tm_erramp

* phase-error detector and loop filter
X5 VDD VSS IBIAS pb vcm vhi t31 SENSE_P SENSE_N DRIVE_P DRIVE_N RSTN TSTROBE vsum sq_s XORQ DRVQ tm_ped

* threshold DAC and mux
X6 VDD VSS TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 TSTROBE vsum vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_tdac

* window comparators and driver
X7 VDD VSS IBIAS pb agc_p agc_n vth PWM tm_pwm

* estimated wire loads between blocks
XCw1 agc_p VSS cparasitic c=40f
XCw2 agc_n VSS cparasitic c=40f
XCw3 vctrl VSS cparasitic c=20f
XCw4 sq_s VSS cparasitic c=30f
XCw5 vsum VSS cparasitic c=30f
XCw6 vth VSS cparasitic c=30f
XCw7 IBIAS VSS cparasitic c=50f
XCw8 pb VSS cparasitic c=50f
XCw9 vcm VSS cparasitic c=50f
XCw10 vrefa VSS cparasitic c=30f
XCw11 PWM VSS cparasitic c=30f
.ends tonus_match
