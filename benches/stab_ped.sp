* tm_ped follower loop gain
.param vdd=1.2

* supply and bias
VDD vdd 0 {vdd}
IB vdd ibias 10u
X1 vdd 0 ibias pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias

* V_OEA at mid-range through the 40 pF integrating capacitor
VOEA voea_s 0 {0.5875*vdd}
ROEA voea_s oea 1meg
XCI oea 0 cap_cmim w=163u l=163u

* The follower is a copy of XBU1 to XBU5 in tm_ped, whose loop closes on a single internal net.
* Keep the two equal. The loop is broken at the gate of the feedback device (high impedance)
* and driven from the output side (low impedance).
XBU1 bm oea bt 0 sg13_lv_nmos w=20u l=1u ng=4
XBU2 vb vfb bt 0 sg13_lv_nmos w=20u l=1u ng=4
XBU3 bm bm vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XBU4 vb bm vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XBU5 bt ibias 0 0 sg13_lv_nmos w=8u l=1u ng=4
VINJ vfb vb 0 ac 1
XCw10 vb 0 cparasitic c=10f

* follower load: V_OEA half of the sum and the proportional branch
XRB1 vb vbm 0 rsil w=0.5u l=2857u
XRB2 vbm vsum 0 rsil w=0.5u l=2857u
XCS vsum 0 cap_cmim w=115.5u l=115.5u
XRP2 vsum pp 0 rsil w=0.5u l=2857u
XCP pp 0 cap_cmim w=115.5u l=115.5u
XRP1 pp vcm 0 rsil w=0.5u l=2857u
XMXN vsum vdd vth 0 sg13_lv_nmos w=4u l=1u
XMXP vsum 0 vth vdd sg13_lv_pmos w=8u l=1u
XCTH vth 0 cap_cmim w=36.5u l=36.5u

.control
op
echo "stab_ped: follower operating point"
print v(vb) v(oea) v(bt)
ac dec 40 1k 10g
let loop = -v(vb)/v(vfb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_dc find loop_db at=1k
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_margin_deg = 180 + phase_unity
let unity_mhz = f_unity/1e6
print gain_dc unity_mhz phase_margin_deg
.endc
.end
