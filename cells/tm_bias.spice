* tm_bias
.subckt tm_bias VDD VSS IBIAS pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* reference mirror
XMNREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ unit NMOS, 10 uA at IBIAS (nb in the top), long L for matching
XMNP pb IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ copies IBIAS into the PMOS reference
XMPREF pb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ unit PMOS, 10 uA at pb

* bias decoupling
* Slicer and comparator edges couple into the shared mirror gates through Cgd. Both gates are
* held by 2 pF against their own rail, which keeps the kicks off the AGC and the integrator.
XDCN IBIAS VSS cap_cmim w=36.5u l=36.5u $ 2 pF, pole near 10 MHz with the diode's gm
XDCP pb VDD cap_cmim w=36.5u l=36.5u $ 2 pF against VDD, the PMOS gate's own rail
* ladder VSS to VDD, 48 kohm
* Each rsil adds 9 ohm um of head resistance over its width, which the lengths below include.
XRL0 VSS vcm VSS rsil w=0.5u l=1781.5u $ 24 kohm, half the ladder with its two heads, sets vcm = VDD/2
XRT1 t0 t1 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT2 t1 t2 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT3 t2 t3 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT4 t3 t4 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT5 t4 t5 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT6 t5 t6 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT7 t6 t7 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT8 t7 t8 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT9 t8 t9 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT10 t9 t10 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT11 t10 t11 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT12 t11 t12 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT13 t12 t13 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT14 t13 t14 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT15 t14 t15 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT16 t15 t16 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT17 t16 t17 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT18 t17 t18 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT19 t18 t19 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT20 t19 t20 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT21 t20 t21 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT22 t21 t22 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT23 t22 t23 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT24 t23 t24 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT25 t24 t25 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT26 t25 t26 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT27 t26 t27 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT28 t27 t28 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT29 t28 t29 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT30 t29 t30 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRT31 t30 t31 VSS rsil w=2u l=37.8u $ 135.5 ohm step of 0.7*A/31, wide so the heads stay near 3%
XRA t31 vrefa VSS rsil w=1u l=261u $ 1.8 kohm with heads, vrefa = vcm + VDD/8
XRH vrefa vhi VSS rsil w=1u l=348.4u $ 2.4 kohm with heads, vhi = 0.675*VDD, top of the V_OEA range
XRU vhi VDD VSS rsil w=0.5u l=1157.5u $ 15.6 kohm with heads, upper part of the ladder
XRZ vcm t0 VSS rsil w=10u l=0.5u $ 1.3 ohm link keeps the tap names apart, t0 within 40 uV of vcm

* wire loads
XCnb IBIAS VSS cparasitic c=20f
XCpb pb VSS cparasitic c=20f
.ends tm_bias
