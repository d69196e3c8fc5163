* tonus-match restart after a test strobe with TCLK stopped
.param vdd=1.2
.param xt=-308.2
.param trst=3u
.param tdrive=2u
.param tstrobe=60u
.param trelease=80u
.param tstop=110u
.csparam tstop={tstop}

* tank, references and IP, C_Error off
.include benches/tank.inc

* strobe with TCLK stopped, code 0 puts V_TH at the bottom of its range
VSTB stb_s 0 pwl(0 0 {tstrobe} 0 {tstrobe+10n} {vdd} {trelease} {vdd} {trelease+10n} 0)
RSTB stb_s tstrobe 1k

* half-bridge
VHB hb_s 0 pulse(0 5 {tdrive} 10n 10n 390n 800n)

.control
save v(hb) v(cfix)
tran 2n $&tstop 0 4n
rusage time

* write only what the measurement reads
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(hb) v(cfix)
.endc
.end
