* tm_erramp op amp and switched-capacitor step
.param dv=0.005
.csparam vsup={vdd}

* supplies and references
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ibias 10u
X1 vddb 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* held detector outputs, pk = pkref + dv
EPR pkref_s 0 vrefa 0 1
RPR pkref_s pkref 1k
EPK pk_s pkref_s dv_s 0 1
VDV dv_s 0 {dv}
RPK pk_s pk 1k

* non-overlapping phases, 20 ns apart
VPW phw_s 0 pulse(0 {vdd} 10n 2n 2n 376n 800n)
RPW phw_s phw 100
VPR phr_s 0 pulse(0 {vdd} 410n 2n 2n 376n 800n)
RPR2 phr_s phr 100

* amplifier with the VGA gate as load
X4 vdd 0 ibias pb vcm pk pkref phw phr vctrl tm_erramp
XL vctrl 0 cap_cmim w=9u l=9u
XCw3 vctrl 0 cparasitic c=20f

* Bias the integrator at DC through 1 Gohm, which leaks less than 0.2% per period.
RDC vctrl x4.vg 1g

* Break the loop at the op amp input link, where the gate is far lighter than the summing node.
VINJ x4.vgi x4.vg dc 0 ac 1

.control
save v(vctrl) v(x4.vg) v(x4.vgi) i(vdd)
op
ac dec 40 10 1g

* open-loop gain from the inverting input
let aol = -v(vctrl)/v(x4.vgi)
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
meas ac dc_gain_db find aol_db at=100
meas ac ugf_hz when aol_db=0
meas ac aol_phase find aol_ph at=$&ugf_hz
let ugf_mhz = ugf_hz/1e6
let opamp_pm_deg = 180 + aol_phase
print dc_gain_db ugf_mhz opamp_pm_deg

* step per period for both signs
foreach d 0.005 -0.005
 alterparam dv=$d
 reset
 tran 0.5n 4.8u 0 1n
 meas tran v1 find v(vctrl) at=1.6u
 meas tran v2 find v(vctrl) at=4.0u
 let step_mv = 1000*(v2 - v1)/3
 let design_step_mv = 1000*$d
 print step_mv design_step_mv
end

* output range and supply current
foreach d 0.15 -0.15
 alterparam dv=$d
 reset
 tran 1n 8u 0 2n
 meas tran vout find v(vctrl) at=8u
 meas tran iavg avg i(vdd) from=7.2u to=8u
 let vctrl_end_v = vout
 let idd_erramp_ua = -iavg*1e6
 print vctrl_end_v idd_erramp_ua
end
.endc
.end
