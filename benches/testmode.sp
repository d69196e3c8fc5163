* tonus-match test mode with the controller in d_cosim
.param vdd=1.2
.param lag=100
.param fdrive=1.25e6
.csparam lag_deg={lag}

.include cells/tonus_match.spice

* KLU solver, with which this deck measured its rows (doc/notes/testmode.rst). ngspice sets trtol
* to 1 itself when XSPICE devices are present.
.option klu

* supply and bench references
VDD vdd 0 pwl(0 0 1u {vdd})
VMIDS vmid_s 0 pwl(0 0 1u {vdd/2})
RMID vmid_s vmid 10
IB vdd ibias 10u
VRST rst_s 0 pwl(0 0 3u 0 3.01u {vdd})
RRST rst_s rstn 1k
VSTB stb_s 0 pwl(0 0 5u 0 5.01u {vdd})
RSTB stb_s tstrobe 1k

* sense lagging drive by lag degrees
* The drive crosses its midpoint 5 ns after each period starts, so the sine
* is moved back by the same 5 ns to keep the lag exact.
VSEN sense_s vmid sin(0 0.2 {fdrive} 0 0 {-lag - 360*fdrive*5e-9})
RSENP sense_s sense_p 200
RSENN vmid sense_n 200
VDRV drive_s vmid pulse(-0.227 0.227 0 10n 10n 390n 800n)
RDRVP drive_s drive_p 200
RDRVN vmid drive_n 200

* code sequence 16, 0, 1, 2, 4, 8, 16, 31, 16 in 5 us steps from 20 us
VC0 tcode0_s 0 pwl(0 0 25u 0 25.01u {vdd} 30u {vdd} 30.01u 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
VC1 tcode1_s 0 pwl(0 0 30u 0 30.01u {vdd} 35u {vdd} 35.01u 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
VC2 tcode2_s 0 pwl(0 0 35u 0 35.01u {vdd} 40u {vdd} 40.01u 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
VC3 tcode3_s 0 pwl(0 0 40u 0 40.01u {vdd} 45u {vdd} 45.01u 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
VC4 tcode4_s 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 45u 0 45.01u {vdd})
RC0 tcode0_s tcode0 1k
RC1 tcode1_s tcode1 1k
RC2 tcode2_s tcode2 1k
RC3 tcode3_s tcode3 1k
RC4 tcode4_s tcode4 1k

* test clock, 40.96 MHz, made on the digital side
* TCLK reaches only the controller, so it is a digital source. As an analog pulse its four
* corners a period were breakpoints that cut the time step 164 times a microsecond: the first 12 us
* of this deck took 196,080 Newton iterations with it and 101,296 with the digital source.
VOSC osc_ctl 0 0
AOSC osc_ctl d_tclk tclkosc
.model tclkosc d_osc(cntl_array=[-1 1] freq_array=[40.96e6 40.96e6] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p)

* IP
X1 vdd 0 ibias sense_p sense_n drive_p drive_n pwm rstn tstrobe tcode0 tcode1 tcode2 tcode3 tcode4
+ xorq drvq tonus_match
CXQ xorq 0 20f
CDQ drvq 0 20f
CPWM pwm 0 2p

* controller in Icarus, wrapped by benches/testmode_ctl.sv, which records TPHASE and TDONE
* when TDONE rises. With the controller's outputs taken into ngspice (as analog nodes through
* dac_bridges or as digital nodes), ngspice backed up its time step when they switched at TDONE,
* and the Icarus shim logged 'time reversal' errors, which fail the run.
ATOBIT [rstn tstrobe xorq drvq] [d_rstn d_tstrobe d_xorq d_drvq] tobit
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ACTL [d_tclk d_rstn d_tstrobe d_xorq d_drvq] [d_idle] testctl
.model testctl d_cosim simulation="ivlng" sim_args=["testmode_ctl.vvp"] delay=100p

.control
* compile the controller into the run folder
shell iverilog -g2012 -o testmode_ctl.vvp $ROOT/benches/testmode_ctl.sv $ROOT/rtl/tm_testctl.sv

save v(vdd) v(pwm) v(x1.agc_p) v(x1.agc_n) v(x1.vcm) v(x1.t0) v(x1.t1) v(x1.t2) v(x1.t4) v(x1.t8)
+ v(x1.t16) v(x1.t31)
tran 2n 84u 0 4n

let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
echo "lag $&lag_deg" > testmode.dat

* average the switch duty, the tap and the AGC amplitude over the last 4 us of each code
let start = 21u
foreach k 0 1 2 4 8 16 31
  let stop = start + 4u
  meas tran pwm_mean avg v(pwm) from=$&start to=$&stop
  meas tran tap avg v(x1.t$k) from=$&start to=$&stop
  meas tran mid avg v(x1.vcm) from=$&start to=$&stop
  meas tran top_p max v(x1.agc_p) from=$&start to=$&stop
  meas tran bottom_p min v(x1.agc_p) from=$&start to=$&stop
  meas tran top_n max v(x1.agc_n) from=$&start to=$&stop
  meas tran bottom_n min v(x1.agc_n) from=$&start to=$&stop
  let duty = pwm_mean / (2 * half)
  let amplitude = (top_p - bottom_p + top_n - bottom_n) / 4
  echo "duty $k $&duty $&tap $&mid $&amplitude $&start $&stop" >> testmode.dat
  let start = start + 5u
end

* write the AGC outputs, which the read-back inverts the duty on
set wr_singlescale
set wr_vecnames
wrdata testmode_wave.dat v(x1.agc_p) v(x1.agc_n) v(x1.vcm)
.endc
.end
