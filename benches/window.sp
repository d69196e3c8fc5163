* tonus-match window timing against the sense zero crossing
.param tsettle=20u tlevel=4u
.param ta={tsettle} tb={tsettle+tlevel} tc={tsettle+2*tlevel} td={tsettle+3*tlevel} te={tsettle+4*tlevel}
.param vsense=0.2
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam te={te}
.csparam vsup={vdd}

* supply ramp, bias and bench references
VDD vdd 0 pwl(0 0 1u {vdd})
IB vdd ibias 10u
VMIDS vmid_s 0 pwl(0 0 1u {vdd/2})
RMID vmid_s vmid 10
VRSTN rstn_s 0 pwl(0 0 1u {vdd})
RRSTN rstn_s rstn 1k
RSTB tstrobe 0 1k

* sense at full power and drive 90 degrees ahead, as in the agc bench
BSP sense_s vmid v={vsense}*sin(2*pi*1.25e6*time)
RSP sense_s sense_p 200
RSN vmid sense_n 200
VDP drive_s vmid pulse(-0.227 0.227 590n 10n 10n 390n 800n)
RDP drive_s drive_p 200
RDN vmid drive_n 200

* front end of the IP without the tank
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
X2 vdd 0 ibias pb vcm sense_p sense_n vctrl agc_p agc_n tm_vga
X3 vdd 0 ibias pb vcm agc_p sq_s vrefa pk pkref phw phr tm_peak
X4 vdd 0 ibias pb vcm pk pkref phw phr vctrl tm_erramp
X5 vdd 0 ibias pb vcm vhi t31 sense_p sense_n drive_p drive_n rstn tstrobe vsum sq_s xorq drvq tm_ped
X7 vdd 0 ibias pb agc_p agc_n vth pwm tm_pwm

* threshold stepped through 0.1, 0.3, 0.5 and 0.7 of A above vcm
* The first level holds through the AGC settling, and each later one lasts tlevel.
VTH vth_s 0 pwl(0 0 1u {vdd/2+0.1*vdd/8} {tb} {vdd/2+0.1*vdd/8} {tb+10n} {vdd/2+0.3*vdd/8}
+ {tc} {vdd/2+0.3*vdd/8} {tc+10n} {vdd/2+0.5*vdd/8} {td} {vdd/2+0.5*vdd/8} {td+10n} {vdd/2+0.7*vdd/8})
RTH vth_s vth 10k

* loads and wire estimates of the top cell
CPWM pwm 0 2p
CXQ xorq 0 20f
CDQ drvq 0 20f
XCw1 agc_p 0 cparasitic c=40f
XCw2 agc_n 0 cparasitic c=40f
XCw3 vctrl 0 cparasitic c=20f
XCw4 sq_s 0 cparasitic c=30f
XCw5 vsum 0 cparasitic c=30f
XCw9 vcm 0 cparasitic c=50f
XCw10 vrefa 0 cparasitic c=30f

.control
save v(pwm) v(sense_p) v(vmid) v(agc_p) v(agc_n) v(vcm)
tran 0.5n $&te 0 1n
rusage cputime

* average the window centre over the last four windows of each level
* The skew is the centre minus the nearest sense zero crossing, in degrees, as tools/loop_phase.py
* takes it against the tank node. Negative is early.
let period = 800e-9
let vhalf = vsup/2
let vin = v(sense_p) - v(vmid)
let ends = vector(4)
let ends[0] = tb
let ends[1] = tc
let ends[2] = td
let ends[3] = te
compose level_list values 0.1 0.3 0.5 0.7
let skews = vector(4)
let k = 0
while k < 4
  let tw = ends[k] - 2.5*period
  let total = 0
  let n = 1
  while n <= 4
    meas tran tup when v(pwm)=$&vhalf rise=$&n from=$&tw
    meas tran tdn when v(pwm)=$&vhalf fall=1 from=$&tup
    let tnear = (tup + tdn)/2 - period/4
    meas tran tzero when vin=0 cross=1 from=$&tnear
    let total = total + (tup + tdn)/2 - tzero
    let n = n + 1
  end
  let skews[k] = 360*total/4/period
  let level = level_list[k]
  let skew_deg = skews[k]
  print level skew_deg
  let k = k + 1
end

* amplitude held by the AGC over the last level
meas tran pmax max v(agc_p) from=$&td to=$&te
meas tran pmin min v(agc_p) from=$&td to=$&te
meas tran nmax max v(agc_n) from=$&td to=$&te
meas tran nmin min v(agc_n) from=$&td to=$&te
let amplitude_dev_pct = 100*((pmax - pmin + nmax - nmin)/4 - vsup/8)/(vsup/8)
let window_skew_deg = skews[0]
let k = 1
while k < 4
  if abs(skews[k]) > abs(window_skew_deg)
    let window_skew_deg = skews[k]
  end
  let k = k + 1
end
let window_spread_deg = vecmax(skews) - vecmin(skews)
print amplitude_dev_pct window_skew_deg window_spread_deg
.endc
.end
