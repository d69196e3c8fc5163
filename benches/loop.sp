* tonus-match tuning loop with tank
.param vdd=1.2
.param xt=-308.2
.param trst=3u
.param tdrive=2u
.param tce=60u
.param tstop=150u
.csparam tstop={tstop}

* tank, references and IP
.include benches/tank.inc
RSTB tstrobe 0 1k

* The signoff options alone (reltol=1e-4, gear, default solver and charge tolerance), as in the
* restart benches. A charge tolerance of 2e-13 C took 27% fewer Newton iterations, but runs with it
* stopped on 'timestep too small' whenever the circuit changed a little (doc/runtime.rst).

* half-bridge
VHB hb_s 0 pulse(0 5 {tdrive} 10n 10n 390n 800n)

* C_Error switched at 16.7 kHz
VCE ce_s 0 pulse(0 1 {tce} 10n 10n 29.99u 60u)
SCE cfix ce ce_s 0 cesw
CE ce 0 39p
.model cesw sw vt=0.5 ron=1 roff=1e9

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
