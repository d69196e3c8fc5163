* tonus-match bench tank and IP

* supply ramp and bench references
VDD vdd 0 pwl(0 0 1u {vdd})
VMIDS vmid_s 0 pwl(0 0 1u {vdd/2})
RMID vmid_s vmid 10
* decoupled mid reference: every drive edge moved vmid by about 20 mV through the drive divider,
* and runs with a looser charge tolerance stopped there on 'timestep too small' (doc/runtime.rst)
CMID vmid 0 10n
IB vdd ibias 10u
VRST rst_s 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
RRST rst_s rstn 1k
RC0 tcode0 0 1k
RC1 tcode1 0 1k
RC2 tcode2 0 1k
RC3 tcode3 0 1k
RC4 tcode4 0 1k

* IP
.include cells/tonus_match.spice

X1 vdd 0 ibias sense_p vmid drive_p vmid pwm rstn tstrobe tcode0 tcode1 tcode2 tcode3 tcode4 xorq drvq tonus_match
CXQ xorq 0 20f
CDQ drvq 0 20f
CPWM pwm 0 2p

* series inductor, C_Fix and transducer
RHB hb_s hb 0.04
LS hb ls 1.35u
RLS ls cfix 0.265
CFIX cfix 0 11.465n
RXT cfix xm 36.65
CXT xm 0 {1/(7.853981634e6*abs(xt))}

* synchronous switched capacitor
SAC cfix cs pwm 0 acsw
CSOFF cfix cs 10p
CS cs 0 260p
.model acsw sw vt={vdd/2} vh=0.01 ron=1 roff=1e9

* sense and drive dividers
CSB cfix sb 10n
RS1 sb sense_p 100k
RS2 sense_p vmid 200
CDB hb db 10n
RD1 db drive_p 2.2k
RD2 drive_p vmid 220
