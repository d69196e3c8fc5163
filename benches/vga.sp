* tm_vga open-loop gain, distortion and delay bench
.param vdd=1.2
.param fsig=1.25meg

* supplies, bias and ladder
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* sense input as the loop bench drives it
VMIDS vmid_s 0 {vdd/2}
RMID vmid_s vmid 10
VSP sp_s vmid sin(0 0.2 {fsig})
RSP sp_s sense_p 200
RSN vmid sense_n 200

* gain control from a DC source through 10 kohm
VCTL vc_s 0 0.5
RCTL vc_s vctrl 10k

* device under test on its own supply
X2 vddv 0 ibias pb vcm sense_p sense_n vctrl agc_p agc_n tm_vga

* window comparators with V_TH at vcm + 0.5*A, and the wire between blocks
VTH vth_s 0 {vdd/2 + 0.5*vdd/8}
RTH vth_s vth 10k
X3 vdd 0 ibias pb agc_p agc_n vth pwm tm_pwm
CPWM pwm 0 2p
XWP agc_p 0 cparasitic c=40f
XWN agc_n 0 cparasitic c=40f

.csparam vsup={vdd}
.csparam fsig={fsig}

.control
save v(agc_p) v(agc_n) v(sense_p) v(vmid) v(vcm) i(vddv)
let target = vsup/8
let vclo = 0.15
let vchi = vsup - 0.15
let period = 1/fsig
let t0 = 2.4u
let t1 = t0 + 2*period
let amp = 0
let amps = vector(2)
let amps[0] = 0.063
let amps[1] = 0.2
let vcfound = vector(2)

* declare every scalar before the first run
* A vector first made after a tran lives in that run's plot and is lost at the next tran.
let vs = 0
let vc = 0
let lo = 0
let hi = 0
let alo = 0
let ahi = 0
let n = 0
let k = 0
let gain_range_db = 0
let thd = vector(2)
let thdd = vector(2)
let cme = vector(2)
let lag = vector(2)
let idd = vector(2)
let ampl = vector(2)
let tst = 0
let tsr = 0
let tsf = 0
let vcmavg = 0
let h = 0
let hp = 0
let hd = 0
let h1p = 0
let h1d = 0
let w = 2*pi*fsig

* find the vctrl that gives A at both ends of the sense range
let k = 0
while k < 2
  let vs = amps[k]
  alter @vsp[sin] = [ 0 $&vs $&fsig ]
  let lo = vclo
  let hi = vchi
  let vc = lo
  alter @vctl[dc] = $&vc
  tran 1n $&t1 0 1n
  let vd = v(agc_p) - v(agc_n)
  meas tran dmax max vd from=$&t0 to=$&t1
  meas tran dmin min vd from=$&t0 to=$&t1
  let alo = (dmax - dmin)/4
  let vc = hi
  alter @vctl[dc] = $&vc
  tran 1n $&t1 0 1n
  let vd = v(agc_p) - v(agc_n)
  meas tran dmax max vd from=$&t0 to=$&t1
  meas tran dmin min vd from=$&t0 to=$&t1
  let ahi = (dmax - dmin)/4
  echo "sense $&vs V: A = $&alo V at vctrl $&lo, $&ahi V at vctrl $&hi"
  if k = 0
    let gain_range_db = 20*log10(alo/ahi)
  end
  if (alo >= target) & (ahi <= target)
    let n = 0
    while n < 9
      let vc = (lo + hi)/2
      alter @vctl[dc] = $&vc
      tran 1n $&t1 0 1n
      let vd = v(agc_p) - v(agc_n)
  meas tran dmax max vd from=$&t0 to=$&t1
      meas tran dmin min vd from=$&t0 to=$&t1
      let amp = (dmax - dmin)/4
      echo "  step $&n: vctrl $&vc A $&amp"
      if amp > target
        let lo = vc
      else
        let hi = vc
      end
      let n = n + 1
    end
    let vcfound[k] = (lo + hi)/2
  else
    echo "sense $&vs V: A is not reached inside the vctrl range"
    let vcfound[k] = -1
  end
  let k = k + 1
end

* measure distortion, common mode, delay and current at each operating point
let k = 0
while k < 2
  let vs = amps[k]
  let vc = vcfound[k]
  if vc < 0
    let vc = vclo
  end
  alter @vsp[sin] = [ 0 $&vs $&fsig ]
  alter @vctl[dc] = $&vc
  tran 0.5n $&t1 $&t0 0.5n
  let vd = v(agc_p) - v(agc_n)
  meas tran dmax max vd from=$&t0 to=$&t1
  meas tran dmin min vd from=$&t0 to=$&t1
  let ampl[k] = (dmax - dmin)/4
  let cm = (v(agc_p) + v(agc_n))/2 - v(vcm)
  meas tran cmavg avg cm from=$&t0 to=$&t1
  let cme[k] = cmavg*1e3
  meas tran iavg avg i(vddv) from=$&t0 to=$&t1
  let idd[k] = -iavg*1e6
  let vin = v(sense_p) - v(vmid)
  let tst = t0 + 0.1*period
  meas tran tinr when vin=0 rise=1 from=$&tst
  let tsr = tinr - 0.25*period
  meas tran toutr when vd=0 rise=1 from=$&tsr
  meas tran tinf when vin=0 fall=1 from=$&tinr
  let tsf = tinf - 0.25*period
  meas tran toutf when vd=0 fall=1 from=$&tsf
  let lag[k] = ((toutr - tinr) + (toutf - tinf))/2*1e9

  * take the harmonics over two whole periods
  let vcmavg = mean(v(vcm))
  linearize v(agc_p) v(agc_n)
  let npts = length(time) - 1
  let tt = time[0,npts-1]
  let sp = v(agc_p)[0,npts-1] - vcmavg
  let sd = v(agc_p)[0,npts-1] - v(agc_n)[0,npts-1]
  let h1p = sqrt(mean(sp*sin(w*tt))^2 + mean(sp*cos(w*tt))^2)
  let h1d = sqrt(mean(sd*sin(w*tt))^2 + mean(sd*cos(w*tt))^2)
  let hp = 0
  let hd = 0
  let h = 2
  while h < 10
    let hp = hp + mean(sp*sin(h*w*tt))^2 + mean(sp*cos(h*w*tt))^2
    let hd = hd + mean(sd*sin(h*w*tt))^2 + mean(sd*cos(h*w*tt))^2
    let h = h + 1
  end
  let thd[k] = 100*sqrt(hp)/h1p
  let thdd[k] = 100*sqrt(hd)/h1d
  setplot previous
  let k = k + 1
end

let vctrl_63 = vcfound[0]
let vctrl_200 = vcfound[1]
let a_63_mv = ampl[0]*1e3
let a_200_mv = ampl[1]*1e3
let thd_pct = thd[1]
let thd_diff_pct = thdd[1]
let thd_63_pct = thd[0]
let cm_err_63_mv = cme[0]
let cm_err_200_mv = cme[1]
let cm_err_mv = cme[1]
if abs(cme[0]) > abs(cme[1])
  let cm_err_mv = cme[0]
end
let lag_63_ns = lag[0]
let lag_200_ns = lag[1]
let lag_spread_ns = lag[0] - lag[1]
let idd_ua = idd[1]
print vctrl_63 vctrl_200 gain_range_db a_63_mv a_200_mv
print thd_pct thd_diff_pct thd_63_pct
print cm_err_mv cm_err_63_mv cm_err_200_mv
print lag_63_ns lag_200_ns lag_spread_ns idd_ua
.endc
.end
