* tonus-match restart after a 200 us drive gap
.param vdd=1.2
.param xt=-308.2
.param trst=3u
.param tdrive=2u
.param tgap=50.6u
.param tresume=250.6u
.param tstop=285u
.csparam tstop={tstop}

* tank, references and IP, C_Error off
.include benches/tank.inc
RSTB tstrobe 0 1k

* half-bridge, held low during the drive gap
* The gate moves only while the square is low, so no edge is cut short.
VHBP hbp 0 pulse(0 5 {tdrive} 10n 10n 390n 800n)
VGATE gate 0 pwl(0 1 {tgap} 1 {tgap+1n} 0 {tresume} 0 {tresume+1n} 1)
BHB hb_s 0 v=v(hbp)*v(gate)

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
