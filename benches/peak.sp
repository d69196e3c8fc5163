* tm_peak held error against amplitude
.param ratio=1
.csparam vsup={vdd}

* supplies, the detector on its own
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDE vdde 0 {vdd}
IB vddb ibias 10u
X1 vddb 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* VGA output and sense slicer
VAP agc_s 0 sin({vdd/2} {ratio*vdd/8} 1.25meg)
RAP agc_s agc_p 1k
VSQ sq_src 0 pulse(0 {vdd} 795n 10n 10n 390n 800n)
RSQ sq_src sq_s 100

* detector, loaded by the error amplifier
X3 vdd 0 ibias pb vcm agc_p sq_s vrefa pk pkref phw phr tm_peak
X4 vdde 0 ibias pb vcm pk pkref phw phr vctrl tm_erramp
XCw1 agc_p 0 cparasitic c=40f
XCw4 sq_s 0 cparasitic c=30f

.control
save v(pk) v(pkref) v(phw) v(vrefa) v(vcm) v(agc_p) i(vdd)
foreach r 0.9 1.0 1.1
 alterparam ratio=$r
 reset
 tran 0.5n 4u 0 1n

* sample both outputs as phw ends in the last period
 let vh = vsup/2
 meas tran tw when v(phw)=$&vh fall=1 from=3.2u
 let ts = tw + 5n
 meas tran vpk find v(pk) at=$&ts
 meas tran vref find v(pkref) at=$&ts
 meas tran iavg avg i(vdd) from=3.2u to=4u
 let held_mv = 1000*(vpk - vref)
 let expect_mv = 1000*($r - 1)*vsup/8
 let peak_err_pct = 100*(held_mv - expect_mv)/(1000*vsup/8)
 let idd_peak_ua = -iavg*1e6
 print held_mv expect_mv peak_err_pct idd_peak_ua
end
.endc
.end
