* tonus-match tuning loop with tank
.param vdd=1.2
.param xt=-308.2
.param cx={1/(7.853981634e6*abs(xt))}
.param tdrive=2u
.param tce=60u
.param tstop=150u
.csparam tstop={tstop}

* supply ramp and bench references
VDD vdd 0 pwl(0 0 1u {vdd})
VMIDS vmid_s 0 pwl(0 0 1u {vdd/2})
RMID vmid_s vmid 10
* decoupled mid reference: every drive edge moved vmid by about 20 mV through the drive divider,
* and runs with a looser charge tolerance stopped there on 'timestep too small' (doc/runtime.rst)
CMID vmid 0 10n
IB vdd ibias 10u
VRST rst_s 0 pwl(0 0 3u 0 3.01u {vdd})
RRST rst_s rstn 1k
RSTB tstrobe 0 1k
RC0 tcode0 0 1k
RC1 tcode1 0 1k
RC2 tcode2 0 1k
RC3 tcode3 0 1k
RC4 tcode4 0 1k

* IP
.include cells/tonus_match.spice

* The signoff options (reltol=1e-4, gear, default solver) with a charge tolerance of 2e-13 C
* instead of 1e-14: the femtofarad device capacitances then take larger steps at the edges, while
* the tank, C_S and the filters hold far more charge and stay under reltol. 27% fewer Newton
* iterations, within 0.04 degree of the cycle-by-cycle phase error with the default tolerance at
* typical (doc/runtime.rst, attempt 4). KLU with trtol=20 or with chgtol, and vntol=1e-5, stopped runs.
.option chgtol=2e-13
X1 vdd 0 ibias sense_p vmid drive_p vmid pwm rstn tstrobe tcode0 tcode1 tcode2 tcode3 tcode4 xorq drvq tonus_match
CXQ xorq 0 20f
CDQ drvq 0 20f
CPWM pwm 0 2p

* half-bridge and tank
VHB hb_s 0 pulse(0 5 {tdrive} 10n 10n 390n 800n)
RHB hb_s hb 0.04
LS hb ls 1.35u
RLS ls cfix 0.265
CFIX cfix 0 11.465n
RXT cfix xm 36.65
CXT xm 0 {cx}

* synchronous switched capacitor and C_Error
SAC cfix cs pwm 0 acsw
CSOFF cfix cs 10p
CS cs 0 260p
VCE ce_s 0 pulse(0 1 {tce} 10n 10n 29.99u 60u)
SCE cfix ce ce_s 0 cesw
CE ce 0 39p
.model acsw sw vt={vdd/2} vh=0.01 ron=1 roff=1e9
.model cesw sw vt=0.5 ron=1 roff=1e9

* sense and drive dividers
CSB cfix sb 10n
RS1 sb sense_p 100k
RS2 sense_p vmid 200
CDB hb db 10n
RD1 db drive_p 2.2k
RD2 drive_p vmid 220

.control
save v(hb) v(cfix) v(cs) v(pwm) i(vdd)
tran 2n $&tstop 0 4n
rusage time

* write only what the measurement reads
let swv = v(cfix) - v(cs)
let i_vdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(hb) v(cfix) v(pwm) swv i_vdd
.endc
.end
