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

* The signoff options (reltol=1e-4, gear, default solver) with a charge tolerance of 2e-13 C
* instead of 1e-14: the femtofarad device capacitances then take larger steps at the edges, while
* the tank, C_S and the filters hold far more charge and stay under reltol. 27% fewer Newton
* iterations, within 0.04 degree of the cycle-by-cycle phase error with the default tolerance at
* typical (doc/runtime.rst, attempt 4). The restart benches keep the default, with which they ran
* through: with this tolerance the strobe case stopped on 'timestep too small' at node ibias.
.option chgtol=2e-13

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
