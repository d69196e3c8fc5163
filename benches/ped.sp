* tm_ped null-phase servo
.param vdd=1.2
.param vsense=0.2
.param kphi=5

* supply, bias and bench references
VDD vdd 0 {vdd}
IB vdd ibias 10u
* The bench source carries its pin capacitance. Without it one mismatch sample at 200 mV stopped
* on a time step too small at ibias.
CIB ibias 0 0.5p
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
VMIDS vmid_s 0 {vdd/2}
RMID vmid_s vmid 10
VRST rst_s 0 pwl(0 0 0.3u 0 0.31u {vdd})
RRST rst_s rstn 1k
RSTB tstrobe 0 1k

* drive as in the loop bench, edge midpoint at 5 ns
VDP drive_s vmid pulse(-0.227 0.227 0 10n 10n 390n 800n)
RDP drive_s drive_p 200
RDN vmid drive_n 200

* The loop closes at 5 us, after the start-up transient of the prefilter and the OTA. From then on
* the sense lag follows V_OEA at kphi rad/V from 90 degrees, and the tm_ped integrator drives it to
* its null. The V_OEA sample and the phase-shifting source are bench elements. kphi = 5 is near
* critical damping with the 1 us prefilter pole.
VCLOSE close 0 pwl(0 1 5u 1 5.001u 0)
SHOLD oea_copy oea_held close 0 trackhold
EOEA oea_copy 0 x2.oea 0 1
CHELD oea_held 0 1n
.model trackhold sw vt=0.5 ron=1 roff=1e15
BSP sense_s vmid v = {vsense}*sin(7.853981634e6*(time - 5n) - 1.570796327
+ - {kphi}*(v(x2.oea) - v(oea_held))*(time > 5u))
RSP sense_s sense_p 200
RSN vmid sense_n 200

* detector and its loads: mux path into the 2 pF V_TH capacitor, wire loads on the logic outputs
X2 vdd 0 ibias pb vcm vhi t31 sense_p sense_n drive_p drive_n rstn tstrobe vsum sq_s xorq drvq tm_ped
XMXN vsum vdd vth 0 sg13_lv_nmos w=4u l=1u
XMXP vsum 0 vth vdd sg13_lv_pmos w=8u l=1u
XCTH vth 0 cap_cmim w=36.5u l=36.5u
CSQ sq_s 0 30f
CXQ xorq 0 20f
CDQ drvq 0 20f

* start the filters at mid-rail and V_OEA at t31
.ic v(x2.pf1)={vdd/2} v(x2.pf2)={vdd/2} v(vsum)={vdd/2} v(x2.oea)={0.5875*vdd}

.csparam kphi={kphi}
.control
save v(x2.oea) v(oea_held)
echo "ped: servo running for 18 us"
tran 1n 18u 0 2n
echo "ped: reading the null lag"

* lag in degrees, averaged over whole XOR periods
let lag_deg = (pi/2 + kphi*(v(x2.oea) - v(oea_held)))*180/pi
meas tran lag_end avg lag_deg from=16.4u to=18u
meas tran lag_prev avg lag_deg from=14.8u to=16.4u
let offset_deg = lag_end - 90
let drift_deg = lag_end - lag_prev
print offset_deg drift_deg
.endc
.end
