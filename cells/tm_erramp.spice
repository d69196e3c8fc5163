* tm_erramp
.subckt tm_erramp VDD VSS nb pb vcm pk pkref phw phr vctrl

* phase buffers, early and late copies
XB1 phrb phr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XB2 phrb phr VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XB3 phrm phrb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ delay stage
XB4 phrm phrb VDD VDD sg13_lv_pmos w=1u l=0.13u $ delay stage
XB5 phrl phrm VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ delay stage
XB6 phrl phrm VDD VDD sg13_lv_pmos w=1u l=0.13u $ delay stage
XB7 phwb phw VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XB8 phwb phw VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XB9 phwm phwb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ delay stage
XB10 phwm phwb VDD VDD sg13_lv_pmos w=1u l=0.13u $ delay stage
XB11 phwl phwm VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ delay stage
XB12 phwl phwm VDD VDD sg13_lv_pmos w=1u l=0.13u $ delay stage

* sampling capacitor, across pk and pkref in phr, into the summing node in phw
* The plate on cb opens first in both phases. XS2 and XS4 are equal and work at the same voltage,
* so the charge XS2 leaves on cb cancels the charge XS4 takes from the summing node.
XS1 ct phrl pk VDD sg13_lv_pmos w=1u l=0.5u $ PMOS conducts at vrefa on 1.08 V, opens late
XS2 cb phrb pkref VDD sg13_lv_pmos w=1u l=0.5u $ equal to XS4, opens early
XS3 ct phwl vr VDD sg13_lv_pmos w=1u l=0.5u $ equal to XS1, opens late
XS4 cb phwb vg VDD sg13_lv_pmos w=1u l=0.5u $ equal to XS2, opens early
XCS ct cb cap_cmim w=18.3u l=18.3u $ 0.5 pF, C_s

* reference held from pkref
* The summing node sits at pkref rather than vcm, so the cb parasitics carry no charge at lock.
XS5 vr phrb pkref VDD sg13_lv_pmos w=1u l=0.5u $ same switch as XS2
XCR vr VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, holds the reference through phw

* integrating capacitor
* Hold the step near half of pk - pkref a period, because the VGA slope reaches 2 V/V near lock.
XCI vg vctrl cap_cmim w=18.3u l=18.3u $ 0.5 pF, C_s/C_i = 1

* op amp
XRL vg vgi VSS rsil w=1u l=1u $ 25 ohm link, loop-gain injection point of the testbenches
XA1 an vgi at VSS sg13_lv_nmos w=4u l=1u ng=2 $ input pair near vrefa, long L
XA2 ax vr at VSS sg13_lv_nmos w=4u l=1u ng=2 $ matched to XA1
XA3 at nb VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA tail, one nb unit
XA4 an an VDD VDD sg13_lv_pmos w=4u l=1u $ mirror diode
XA5 ax an VDD VDD sg13_lv_pmos w=4u l=1u $ mirror output
XA6 vctrl ax VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ four times XA5 for 20 uA at balance
XA7 vctrl nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA sink, two nb units
XRZ ax az VSS rsil w=0.5u l=400u $ 5.6 kohm, moves the Miller zero into the left half-plane
XCC az vctrl cap_cmim w=18.3u l=18.3u $ 0.5 pF Miller capacitor, unity gain near 20 MHz

* wire loads
XW1 ct VSS cparasitic c=2f
XW2 cb VSS cparasitic c=2f
XW3 vg VSS cparasitic c=5f
XW4 ax VSS cparasitic c=5f
.ends tm_erramp
