* tm_bias
.subckt tm_bias VDD VSS IBIAS pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* reference mirror
XMNREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ unit NMOS, 10 uA at IBIAS (nb in the top), long L for matching
XMNP pb IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ copies IBIAS into the PMOS reference
XMPREF pb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ unit PMOS, 10 uA at pb
* ladder VSS to VDD, 48 kohm
XRL0 VSS vcm VSS rsil w=0.5u l=1714u $ half the ladder, sets vcm = VDD/2
XRT1 t0 t1 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT2 t1 t2 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT3 t2 t3 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT4 t3 t4 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT5 t4 t5 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT6 t5 t6 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT7 t6 t7 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT8 t7 t8 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT9 t8 t9 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT10 t9 t10 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT11 t10 t11 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT12 t11 t12 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT13 t12 t13 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT14 t13 t14 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT15 t14 t15 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT16 t15 t16 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT17 t16 t17 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT18 t17 t18 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT19 t18 t19 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT20 t19 t20 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT21 t20 t21 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT22 t21 t22 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT23 t22 t23 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT24 t23 t24 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT25 t24 t25 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT26 t25 t26 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT27 t26 t27 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT28 t27 t28 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT29 t28 t29 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT30 t29 t30 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRT31 t30 t31 VSS rsil w=1u l=19.35u $ one DAC step, 0.7*A/31
XRA t31 vrefa VSS rsil w=1u l=257u $ vrefa = vcm + VDD/8
XRH vrefa vhi VSS rsil w=1u l=343u $ vhi = 0.675*VDD, top of the V_OEA range
XRU vhi VDD VSS rsil w=0.5u l=1114u $ upper part of the ladder
XRZ vcm t0 VSS rsil w=1u l=0.5u $ t0 is vcm; short link keeps the tap names apart

* wire loads
XCnb IBIAS VSS cparasitic c=20f
XCpb pb VSS cparasitic c=20f
.ends tm_bias
