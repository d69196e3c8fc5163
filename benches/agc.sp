* tonus-match AGC amplitude over the sense range
.param tseg0=30u tseg=10u
.param t1={tseg0} t2={tseg0+tseg} t3={tseg0+2*tseg} t4={tseg0+3*tseg} t5={tseg0+4*tseg}
.param t6={tseg0+5*tseg}
.csparam tseg={tseg}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam vsup={vdd}

* supply ramp, bias and bench references
VDD vdd 0 pwl(0 0 1u {vdd})
IB vdd ibias 10u
VMIDS vmid_s 0 pwl(0 0 1u {vdd/2})
RMID vmid_s vmid 10
VRSTN rstn_s 0 pwl(0 0 1u {vdd})
RRSTN rstn_s rstn 1k
RSTB tstrobe 0 1k

* sense, stepped down from 200 mV at zero crossings, then back up to 200 mV in one step
* The loop starts at 200 mV because vctrl leaves the power-up ramp near the upper rail, where the gain is lowest.
VENV env 0 pwl(0 0.200 {t1} 0.200 {t1+1n} 0.150 {t2} 0.150 {t2+1n} 0.112 {t3} 0.112 {t3+1n} 0.084
+ {t4} 0.084 {t4+1n} 0.063 {t5} 0.063 {t5+1n} 0.200 {t6} 0.200)
BSP sense_s vmid v=v(env)*sin(2*pi*1.25e6*time)
RSP sense_s sense_p 200
RSN vmid sense_n 200

* drive, 90 degrees ahead of the sense
VDP drive_s vmid pulse(-0.227 0.227 590n 10n 10n 390n 800n)
RDP drive_s drive_p 200
RDN vmid drive_n 200

* blocks of the AGC and their neighbours
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
X2 vdd 0 ibias pb vcm sense_p sense_n vctrl agc_p agc_n tm_vga
X3 vdd 0 ibias pb vcm agc_p sq_s vrefa pk pkref phw phr tm_peak
X4 vdd 0 ibias pb vcm pk pkref phw phr vctrl tm_erramp
X5 vdd 0 ibias pb vcm vhi t31 sense_p sense_n drive_p drive_n rstn tstrobe vsum sq_s xorq drvq tm_ped
X7 vdd 0 ibias pb agc_p agc_n vth pwm tm_pwm

* threshold held at half the amplitude, in place of the DAC mux
VTH vth_s 0 {vdd/2 + 0.5*vdd/8}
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
save v(agc_p) v(agc_n) v(vcm) v(vctrl) v(pk) v(pkref) i(vdd)
tran 1n $&t6 0 2n
rusage cputime

* measure each step over its last two periods, and the two before them for drift
let a0 = vsup/8
compose vsense_list values 200 150 112 84 63 200
foreach seg 5 4 3 2 1 6
 let te = t$seg
 let ts = te - 1.6e-6
 let tp = te - 3.2e-6
 meas tran pmax max v(agc_p) from=$&ts to=$&te
 meas tran pmin min v(agc_p) from=$&ts to=$&te
 meas tran nmax max v(agc_n) from=$&ts to=$&te
 meas tran nmin min v(agc_n) from=$&ts to=$&te
 meas tran qmax max v(agc_p) from=$&tp to=$&ts
 meas tran qmin min v(agc_p) from=$&tp to=$&ts
 meas tran vcmavg avg v(vcm) from=$&ts to=$&te
 meas tran vc avg v(vctrl) from=$&ts to=$&te
 let amp = (pmax - pmin + nmax - nmin)/4
 let amplitude_dev_pct = 100*(amp - a0)/a0
 let drift_pct = 100*((pmax - pmin) - (qmax - qmin))/(2*a0)
 let cm_mv = 1000*((pmax + pmin)/2 - vcmavg)
 let vctrl_v = vc
 let vsense_mv = vsense_list[$seg - 1]
 print vsense_mv amplitude_dev_pct drift_pct cm_mv vctrl_v
end

* take the AGC time constant of each step from the amplitude of every period after it
* The time constant is where the error to the last period falls to 1/e of the first period's,
* interpolated on a log scale between periods. A step that never gets there prints tseg.
let period = 0.8e-6
let nper = floor(tseg/period)
let amps = vector(nper)
let vdiff = v(agc_p) - v(agc_n)
compose tau_sense values 150 112 84 63 200
let n = 0
foreach seg 1 2 3 4 5
 let tstep = t$seg
 let m = 0
 while m < nper
  let tfrom = tstep + m*period
  let tto = tfrom + period
  meas tran dmax max vdiff from=$&tfrom to=$&tto
  meas tran dmin min vdiff from=$&tfrom to=$&tto
  let amps[m] = (dmax - dmin)/4
  let m = m + 1
 end
 let afinal = amps[nper - 1]
 let e0 = abs(amps[0] - afinal)
 let agc_tau_us = tseg*1e6
 let m = 1
 let found = 0
 while (m < nper - 1) & (found eq 0)
  let eprev = abs(amps[m - 1] - afinal)
  let enow = abs(amps[m] - afinal)
  if enow <= e0/exp(1)
   let frac = 1
   if (enow > 0) & (eprev > enow)
    let frac = ln(eprev*exp(1)/e0)/ln(eprev/enow)
   end
   let agc_tau_us = (m - 1 + frac)*period*1e6
   let found = 1
  end
  let m = m + 1
 end
 let vsense_mv = tau_sense[n]
 let step_error_pct = 100*(amps[0] - afinal)/a0
 print vsense_mv step_error_pct agc_tau_us
 let n = n + 1
end

* distortion of agc_p - agc_n at 200 mV, two periods by DFT
linearize v(agc_p) v(agc_n)
let tw = time
let win = (tw ge (t1 - 1.6e-6)) * (tw lt t1)
let vd = (v(agc_p) - v(agc_n))*win
let f0 = 1.25e6
let h1 = sqrt(mean(vd*cos(2*pi*f0*tw))^2 + mean(vd*sin(2*pi*f0*tw))^2)
let hsq = 0
foreach h 2 3 4 5 6 7
 let hsq = hsq + mean(vd*cos(2*pi*$h*f0*tw))^2 + mean(vd*sin(2*pi*$h*f0*tw))^2
end
let thd_pct = 100*sqrt(hsq)/h1
print thd_pct
.endc
.end
