* tm_ped block bench
.param vdd=1.2
.param lag=90
.param vsense=0.2
.param fsense=1.25meg
.param npulse=1e6
.param strobe=0
.param voea0={0.5875*vdd}
.param preset=1
.param cint=36p

* supply, bias and bench references
VDD vdd 0 {vdd}
VDDP vdd vddp 0
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
VMIDS vmid_s 0 {vdd/2}
RMID vmid_s vmid 10
VRST rst_s 0 pwl(0 {(1-preset)*vdd} 0.3u {(1-preset)*vdd} 0.31u {vdd})
RRST rst_s rstn 1k
VSTB stb_s 0 pwl(0 0 2u 0 2.01u {strobe*vdd})
RSTB stb_s tstrobe 1k

* sense lags the drive edge midpoint by lag degrees
VSP sense_s vmid sin(0 {vsense} {fsense} 0 0 {-2.25-lag})
RSP sense_s sense_p 200
RSN vmid sense_n 200
VDP drive_s vmid pulse(-0.227 0.227 0 10n 10n 390n 800n {npulse})
RDP drive_s drive_p 200
RDN vmid drive_n 200

* detector and its loads
X2 vddp 0 ibias pb vcm vhi t31 sense_p sense_n drive_p drive_n rstn tstrobe vsum sq_s xorq drvq tm_ped
X3 vdd 0 0 0 0 0 0 tstrobe vsum vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_tdac
XCTH vth 0 cap_cmim w=36.5u l=36.5u
CSQ sq_s 0 30f
CXQ xorq 0 20f
CDQ drvq 0 20f

* start the filters at mid-rail to shorten the runs
.ic v(x2.pf1)={vdd/2} v(x2.pf2)={vdd/2} v(x2.pq1)={vdd/2} v(x2.pq2)={vdd/2} v(x2.pq3)={vdd/2} v(x2.pf3)={vdd/2} v(vsum)={voea0} v(x2.oea)={voea0}
.csparam vsup={vdd}
.csparam cint={cint}
.control
let half = vsup/2
let dpi = 180/pi

* lock phase at 200 mV: detector level, slicer delays, ripple, current
echo "ped_block: lag 90 degrees, 200 mV"
tran 0.5n 4u 0 2n
meas tran vcm_v find v(vcm) at=3u
meas tran x90 avg v(x2.xo) from=1.6u to=3.2u
meas tran idd avg i(vddp) from=1.6u to=3.2u
meas tran vth_pp pp v(vth) from=3.2u to=4u
meas tran ts_in when v(sense_p)=v(sense_n) rise=1 from=1.6u
meas tran ts_out when v(x2.s)=half rise=1 from=1.6u
meas tran tsf_in when v(sense_p)=v(sense_n) fall=1 from=1.6u
meas tran tsf_out when v(x2.s)=half fall=1 from=1.6u
meas tran td_in when v(drive_p)=v(drive_n) rise=1 from=1.6u
meas tran td_out when v(x2.d)=half rise=1 from=1.6u
meas tran tdf_in when v(drive_p)=v(drive_n) fall=1 from=1.6u
meas tran tdf_out when v(x2.d)=half fall=1 from=1.6u
let sense_delay_200_ns = ((ts_out - ts_in) + (tsf_out - tsf_in))*0.5e9
let drive_delay_ns = ((td_out - td_in) + (tdf_out - tdf_in))*0.5e9
let delay_mismatch_200_ns = sense_delay_200_ns - drive_delay_ns
let kd_nominal = vsup/pi
let detector_offset_200_deg = (x90 - vcm_v)/kd_nominal*dpi
let idd_ua = idd*1e6
let ripple_vth_mv = vth_pp*1e3
print sense_delay_200_ns drive_delay_ns delay_mismatch_200_ns detector_offset_200_deg ripple_vth_mv idd_ua
set vcm_keep = $&vcm_v
set drive_keep = $&drive_delay_ns

* lock phase at 63 mV
echo "ped_block: lag 90 degrees, 63 mV"
alterparam vsense=0.063
reset
tran 0.5n 3.2u 0 2n
meas tran x90s avg v(x2.xo) from=1.6u to=3.2u
meas tran ts_in when v(sense_p)=v(sense_n) rise=1 from=1.6u
meas tran ts_out when v(x2.s)=half rise=1 from=1.6u
meas tran tsf_in when v(sense_p)=v(sense_n) fall=1 from=1.6u
meas tran tsf_out when v(x2.s)=half fall=1 from=1.6u
let sense_delay_63_ns = ((ts_out - ts_in) + (tsf_out - tsf_in))*0.5e9
let delay_mismatch_63_ns = sense_delay_63_ns - $drive_keep
let detector_offset_63_deg = (x90s - $vcm_keep)/(vsup/pi)*dpi
print sense_delay_63_ns delay_mismatch_63_ns detector_offset_63_deg

* detector gain from lags of 60 and 120 degrees
echo "ped_block: detector gain"
alterparam vsense=0.2
alterparam lag=60
reset
tran 0.5n 2.4u 0 2n
meas tran x60 avg v(x2.xo) from=0.8u to=2.4u
set x60_keep = $&x60
alterparam lag=120
reset
tran 0.5n 2.4u 0 2n
meas tran x120 avg v(x2.xo) from=0.8u to=2.4u
let kd_v_per_rad = ($x60_keep - x120)/(pi/3)
let kd_nominal = vsup/pi
let kd_ratio = kd_v_per_rad/kd_nominal
print kd_v_per_rad kd_nominal kd_ratio

* hysteresis with a slow sense sine
echo "ped_block: hysteresis"
alterparam lag=0
alterparam vsense=0.005
alterparam fsense=250k
reset
tran 1n 4.2u 0 5n
meas tran tr when v(x2.s)=half rise=1 from=0.5u
meas tran tf when v(x2.s)=half fall=1 from=0.5u
meas tran vin_r find v(sense_p) at=tr
meas tran vn_r find v(sense_n) at=tr
meas tran vin_f find v(sense_p) at=tf
meas tran vn_f find v(sense_n) at=tf
let hysteresis_mv = ((vin_r - vn_r) - (vin_f - vn_f))*1e3
let slicer_offset_mv = ((vin_r - vn_r) + (vin_f - vn_f))*0.5e3
print hysteresis_mv slicer_offset_mv

* integrator gm/C from the V_OEA rate at lags of 88 and 92 degrees
echo "ped_block: integrator gm/C"
alterparam vsense=0.2
alterparam fsense=1.25meg
alterparam lag=88
reset
tran 0.5n 7.6u 0 2n
meas tran pa avg v(x2.pf2) from=3.2u to=7.2u
meas tran oa1 avg v(x2.oea) from=2.8u to=3.6u
meas tran oa2 avg v(x2.oea) from=6.8u to=7.6u
let prop_out = v(vsum) - v(x2.vb)
meas tran qa avg prop_out from=3.2u to=7.2u
meas tran fa avg v(x2.pf3) from=3.2u to=7.2u
set pa_keep = $&pa
set qa_keep = $&qa
set fa_keep = $&fa
let rate_a = (oa2 - oa1)/4u
set rate_a_keep = $&rate_a
alterparam lag=92
reset
tran 0.5n 7.6u 0 2n
meas tran pb avg v(x2.pf2) from=3.2u to=7.2u
meas tran ob1 avg v(x2.oea) from=2.8u to=3.6u
meas tran ob2 avg v(x2.oea) from=6.8u to=7.6u
meas tran vb1 avg v(x2.vb) from=2.8u to=3.6u
meas tran vb2 avg v(x2.vb) from=6.8u to=7.6u
let prop_out = v(vsum) - v(x2.vb)
meas tran qb avg prop_out from=3.2u to=7.2u
meas tran fb avg v(x2.pf3) from=3.2u to=7.2u
let rate_b = (ob2 - ob1)/4u
let gm_over_c = ($rate_a_keep - rate_b)/($pa_keep - pb)
let ota_offset_mv = ($pa_keep - $vcm_keep - $rate_a_keep/gm_over_c)*1e3
print gm_over_c ota_offset_mv

* proportional gain from vsum - vb in the same two runs, the PI zero it makes and the follower gain
echo "ped_block: proportional path"
let prop_gain = ($qa_keep - qb)/($fa_keep - fb)
let follower_gain = (vb2 - vb1)/(ob2 - ob1)
let zero_tau_us = prop_gain/(follower_gain*gm_over_c)*1e6
print prop_gain follower_gain zero_tau_us

* clamps: full-scale detector output pushes V_OEA against each end
echo "ped_block: V_OEA clamps"
alterparam preset=0
alterparam lag=0
alterparam voea0={0.675*vdd - 0.02}
reset
tran 1n 6u 0 5n
meas tran oea_max max v(x2.oea) from=0.5u to=6u
meas tran vhi_v find v(vhi) at=5u
let clamp_high_mv = (oea_max - vhi_v)*1e3
print clamp_high_mv
alterparam lag=180
alterparam voea0={0.5*vdd + 0.02}
reset
tran 1n 6u 0 5n
meas tran oea_min min v(x2.oea) from=0.5u to=6u
let clamp_low_mv = (oea_min - $vcm_keep)*1e3
print clamp_low_mv

* hold: the drive stops low after three periods
echo "ped_block: drive-activity hold"
alterparam lag=80
alterparam voea0={0.5875*vdd}
alterparam npulse=3
alterparam preset=1
reset
tran 1n 9u 0 5n
meas tran t_last when v(drive_p)=v(drive_n) fall=3
meas tran t_hold when v(x2.frz)=half rise=1 from=1u
meas tran ho1 find v(x2.oea) at=1u
meas tran ho2 find v(x2.oea) at=2.2u
meas tran ho3 find v(x2.oea) at=6u
meas tran ho4 find v(x2.oea) at=9u
let hold_after_us = (t_hold - t_last)*1e6
let run_rate_mv_per_us = (ho2 - ho1)/1.2e-3
let hold_rate_mv_per_us = (ho4 - ho3)/3e-3
let hold_leak_na = hold_rate_mv_per_us*cint*1e12
print hold_after_us run_rate_mv_per_us hold_rate_mv_per_us hold_leak_na

* freeze: TSTROBE rises at 2 us
echo "ped_block: strobe freeze"
alterparam npulse=1e6
alterparam strobe=1
reset
tran 1n 6u 0 5n
meas tran fo1 find v(x2.oea) at=0.8u
meas tran fo2 find v(x2.oea) at=2u
meas tran fo3 find v(x2.oea) at=2.5u
meas tran fo4 find v(x2.oea) at=6u
let free_rate_mv_per_us = (fo2 - fo1)/1.2e-3
let frozen_rate_mv_per_us = (fo4 - fo3)/3.5e-3
let freeze_leak_na = frozen_rate_mv_per_us*cint*1e12
print free_rate_mv_per_us frozen_rate_mv_per_us freeze_leak_na
.endc
.end
