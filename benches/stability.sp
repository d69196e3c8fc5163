* tonus-match loop gains of the feedback amplifiers
.param vdd=1.2

* Each loop has its own copy of the bias, so the AC sources of one loop cannot reach another.
VDD vdd 0 {vdd}

* VGA common-mode loop
* The reference enters the loop at the same pair as the sensed common mode, so the loop gain
* is T = H/(1 - H) with H = ocm/vcm.
IBA vdd a_ibias 10u
XBA vdd 0 a_ibias a_pb a_vcm a_vrefa a_vhi a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_t8 a_t9 a_t10
+ a_t11 a_t12 a_t13 a_t14 a_t15 a_t16 a_t17 a_t18 a_t19 a_t20 a_t21 a_t22 a_t23 a_t24 a_t25 a_t26
+ a_t27 a_t28 a_t29 a_t30 a_t31 tm_bias
VAMID a_vmid_s 0 {vdd/2}
RAMID a_vmid_s a_vmid 10
RASP a_vmid a_sense_p 200
RASN a_vmid a_sense_n 200
VACTL a_vc_s 0 0.15
RACTL a_vc_s a_vctrl 10k
VAINJ a_vcm_v a_vcm dc 0 ac 1
XVGA vdd 0 a_ibias a_pb a_vcm_v a_sense_p a_sense_n a_vctrl a_agc_p a_agc_n tm_vga
VATH a_vth_s 0 {vdd/2 + 0.5*vdd/8}
RATH a_vth_s a_vth 10k
XAPWM vdd 0 a_ibias a_pb a_agc_p a_agc_n a_vth a_pwm tm_pwm
CAPWM a_pwm 0 2p
XAWP a_agc_p 0 cparasitic c=40f
XAWN a_agc_n 0 cparasitic c=40f

* AGC error amplifier through its integrating capacitor
* The integrator is biased at DC through 1 Gohm and the loop is broken at the op amp's
* input link, with the sampling capacitor off the summing node.
IBB vdd b_ibias 10u
XBB vdd 0 b_ibias b_pb b_vcm b_vrefa b_vhi b_t0 b_t1 b_t2 b_t3 b_t4 b_t5 b_t6 b_t7 b_t8 b_t9 b_t10
+ b_t11 b_t12 b_t13 b_t14 b_t15 b_t16 b_t17 b_t18 b_t19 b_t20 b_t21 b_t22 b_t23 b_t24 b_t25 b_t26
+ b_t27 b_t28 b_t29 b_t30 b_t31 tm_bias
RBPR b_vrefa b_pkref 1k
RBPK b_vrefa b_pk 1k
RBPW b_phw 0 100
VBPR b_phr_s 0 {vdd}
RBPR2 b_phr_s b_phr 100
XERR vdd 0 b_ibias b_pb b_vcm b_pk b_pkref b_phw b_phr b_vctrl tm_erramp
XBL b_vctrl 0 cap_cmim w=9u l=9u
XBW b_vctrl 0 cparasitic c=20f
RBDC b_vctrl xerr.vg 1g
VBINJ xerr.vgi xerr.vg dc 0 ac 1

* V_OEA follower of the phase integrator
* RSTN low presets V_OEA to t31, which holds the follower at mid-range with no drive.
IBC vdd c_ibias 10u
XBC vdd 0 c_ibias c_pb c_vcm c_vrefa c_vhi c_t0 c_t1 c_t2 c_t3 c_t4 c_t5 c_t6 c_t7 c_t8 c_t9 c_t10
+ c_t11 c_t12 c_t13 c_t14 c_t15 c_t16 c_t17 c_t18 c_t19 c_t20 c_t21 c_t22 c_t23 c_t24 c_t25 c_t26
+ c_t27 c_t28 c_t29 c_t30 c_t31 tm_bias
VCMID c_vmid_s 0 {vdd/2}
RCMID c_vmid_s c_vmid 10
RCSP c_vmid c_sense_p 200
RCSN c_vmid c_sense_n 200
RCDP c_vmid c_drive_p 200
RCDN c_vmid c_drive_n 200
RCRST c_rstn 0 1k
RCSTB c_tstrobe 0 1k
XPED vdd 0 c_ibias c_pb c_vcm c_vhi c_t31 c_sense_p c_sense_n c_drive_p c_drive_n c_rstn c_tstrobe
+ c_vsum c_sq_s c_xorq c_drvq tm_ped
XCTH c_vsum 0 cap_cmim w=36.5u l=36.5u
CCXQ c_xorq 0 20f
CCDQ c_drvq 0 20f
CCSQ c_sq_s 0 30f
VCINJ xped.vbf xped.vb dc 0 ac 1

* phase loop of tm_ped through a bench model of the tank
* The loop is broken at the XOR output xo, which a bench source drives with the detector average
* vcm - K_D phi. The lag phi follows V_TH by K_C K_T through the tank envelope pole (tau = 7.8 us)
* and a 0.4 us delay for the detector averaging and the PWM update. K_C is the planned value at the
* nominal lock point (cos theta = 0.955). The source overrides the XOR driver, and the bench holds
* the drive-activity timers reset as a running drive does, so the OTA integrates.
.param kd={vdd/3.14159265}
.param kct={4/3.14159265*0.955*260e-12/(vdd/8)*2.54e9}
.param vth0={vdd/2 + 0.35*vdd/8}
IBD vdd d_ibias 10u
XBD vdd 0 d_ibias d_pb d_vcm d_vrefa d_vhi d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10
+ d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26
+ d_t27 d_t28 d_t29 d_t30 d_t31 tm_bias
VDMID d_vmid_s 0 {vdd/2}
RDMID d_vmid_s d_vmid 10
VDSO d_sense_p d_vmid 0.05
RDSN d_vmid d_sense_n 200
VDDO d_drive_p d_vmid 0.05
RDDN d_vmid d_drive_n 200
RDRST vdd d_rstn 1k
RDSTB d_tstrobe 0 1k
XPD vdd 0 d_ibias d_pb d_vcm d_vhi d_t31 d_sense_p d_sense_n d_drive_p d_drive_n d_rstn d_tstrobe
+ d_vsum d_sq_s d_xorq d_drvq tm_ped
XDTH d_vsum 0 cap_cmim w=36.5u l=36.5u
CDXQ d_xorq 0 20f
CDDQ d_drvq 0 20f
CDSQ d_sq_s 0 30f
VDH1 xpd.h1 0 0
VDH2 xpd.h2 0 0
ETANK d_lag_s 0 d_vsum 0 {kct}
VTH0 d_lag_s d_lag_o {kct*vth0}
RTANK d_lag_o d_lag 1k
CTANK d_lag 0 7.8n
EDLY d_dly_s 0 d_lag 0 2
RDLY d_dly_s d_dly_i 50
TDLY d_dly_i 0 d_dly_o 0 z0=50 td=0.4u
RDLT d_dly_o 0 50
BDET d_xm 0 v = v(d_vcm) - {kd}*v(d_dly_o)
VDINJ xpd.xo d_xm dc 0 ac 1

.control
op
ac dec 40 10 2g

* VGA common-mode loop
let h = v(xvga.ocm)/v(a_vcm_v)
let vga_loop = h/(1 - h)
let vga_db = db(vga_loop)
let vga_phase = 180/pi*cph(vga_loop)
meas ac vga_unity_hz when vga_db=0 fall=1
meas ac vga_phase_unity find vga_phase at=$&vga_unity_hz
let phase_margin_deg = 180 + vga_phase_unity
echo "loop vga_cm"
print phase_margin_deg

* AGC error amplifier
let erramp_loop = -v(xerr.vg)/v(xerr.vgi)
let erramp_db = db(erramp_loop)
let erramp_phase = 180/pi*cph(erramp_loop)
meas ac erramp_unity_hz when erramp_db=0 fall=1
meas ac erramp_phase_unity find erramp_phase at=$&erramp_unity_hz
let phase_margin_deg = 180 + erramp_phase_unity
echo "loop erramp"
print phase_margin_deg

* V_OEA follower
let follower_loop = -v(xped.vb)/v(xped.vbf)
let follower_db = db(follower_loop)
let follower_phase = 180/pi*cph(follower_loop)
meas ac follower_unity_hz when follower_db=0 fall=1
meas ac follower_phase_unity find follower_phase at=$&follower_unity_hz
let phase_margin_deg = 180 + follower_phase_unity
echo "loop ped_follower"
print phase_margin_deg

* phase loop at K, then with the loop gain raised 1.6 times after the delay, which keeps the operating point
let phase_loop = -v(d_xm)/v(xpd.xo)
let phase_db = db(phase_loop)
let phase_phase = 180/pi*cph(phase_loop)
meas ac phase_unity_hz when phase_db=0 fall=1
meas ac phase_phase_unity find phase_phase at=$&phase_unity_hz
let phase_margin_deg = 180 + phase_phase_unity
let ped_k_krad = 2*pi*phase_unity_hz/1e3
echo "loop ped_phase"
print phase_margin_deg ped_k_krad
alter edly gain=3.2
op
ac dec 40 10 2g
let phase_loop = -v(d_xm)/v(xpd.xo)
let phase_db = db(phase_loop)
let phase_phase = 180/pi*cph(phase_loop)
meas ac phase_unity_hz when phase_db=0 fall=1
meas ac phase_phase_unity find phase_phase at=$&phase_unity_hz
let phase_margin_1p6k_deg = 180 + phase_phase_unity
let ped_1p6k_krad = 2*pi*phase_unity_hz/1e3
echo "loop ped_phase at 1.6 K"
print phase_margin_1p6k_deg ped_1p6k_krad
.endc
.end
