* tm_vga
.subckt tm_vga VDD VSS nb pb vcm SENSE_P SENSE_N vctrl agc_p agc_n

* attenuator reference
XRAT VDD vatt VSS rsil w=0.5u l=2143u $ 30 kohm top, sets vatt near 0.58*VDD with the attenuator load
XRAB vatt VSS VSS rsil w=0.5u l=4143u $ 58 kohm bottom of the same divider

* attenuators
XRA1P SENSE_P gp VSS rsil w=0.5u l=1429u $ 20 kohm, 2:1 with XRA2P, 0.5% load on the 200 ohm sense source
XRA2P gp vatt VSS rsil w=0.5u l=1429u $ equal to XRA1P for 2:1
XRA1N SENSE_N gn VSS rsil w=0.5u l=1429u $ matched to XRA1P
XRA2N gn vatt VSS rsil w=0.5u l=1429u $ matched to XRA2P

* fixed stage
XM1P d1n gp s1p VSS sg13_lv_nmos w=20u l=1u ng=4 $ wide for low Vgs, keeps the tail out of triode at slow
XM1N d1p gn s1n VSS sg13_lv_nmos w=20u l=1u ng=4 $ matched to XM1P
XT1P s1p nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA tail, two nb units
XT1N s1n nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA tail, two nb units
XRS1 s1p s1n VSS rsil w=0.5u l=1643u $ 23 kohm degeneration, gain 1.5 with gm*Rs/2 near 6 for THD
XCL s1p s1n cap_cmim w=16u l=16u $ 0.38 pF lead, zero near 18 MHz cancels the stage delays
XRL1P d1n t1 VSS rsil w=0.5u l=1429u $ 20 kohm load, sets the differential gain
XRL1N d1p t1 VSS rsil w=0.5u l=1429u $ matched to XRL1P
XRC t1 VDD VSS rsil w=0.5u l=321u $ 4.5 kohm common drop, puts the second-stage gates near VDD-0.58

* variable stage
XM2P agc_p d1n s2p VDD sg13_lv_pmos w=16u l=1u ng=4 $ wide for low Vsg, keeps the tail saturated at slow
XM2N agc_n d1p s2n VDD sg13_lv_pmos w=16u l=1u ng=4 $ matched to XM2P
XT2P s2p pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 20 uA tail, two pb units
XT2N s2n pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 20 uA tail, two pb units
XRS2 s2p s2n VSS rsil w=0.5u l=2143u $ 30 kohm fixed degeneration, sets the lowest gain
XMV s2p vctrl s2n VDD sg13_lv_pmos w=8u l=1u ng=2 $ triode degeneration, on resistance near 1.5 kohm at vctrl = 0
XRL2P agc_p ocm VSS rsil w=0.5u l=1786u $ 25 kohm load, output current swing 6 uA at A
XRL2N agc_n ocm VSS rsil w=0.5u l=1786u $ matched to XRL2P
XS2P agc_p csk VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA sink under common-mode control
XS2N agc_n csk VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ matched to XS2P

* common-mode feedback
XRK ocm ocmk VSS rsil w=1u l=20u $ 140 ohm link, series injection point of the loop-gain testbench
XC1 dc ocmk tc VSS sg13_lv_nmos w=4u l=1u ng=1 $ mid-rail input, L = 1 um
XC2 csk vcm tc VSS sg13_lv_nmos w=4u l=1u ng=1 $ matched to XC1
XCT tc nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA tail
XC3 dc dc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ mirror diode
XC4 csk dc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ mirror output
XCC csk VSS cap_cmim w=12u l=12u $ 0.2 pF dominant pole of the common-mode loop

* wire loads
C1 gp VSS cparasitic c=10f
C2 gn VSS cparasitic c=10f
C3 d1n VSS cparasitic c=10f
C4 d1p VSS cparasitic c=10f
C5 s2p VSS cparasitic c=5f
C6 s2n VSS cparasitic c=5f
C7 agc_p VSS cparasitic c=20f
C8 agc_n VSS cparasitic c=20f
C9 csk VSS cparasitic c=10f
.ends tm_vga
