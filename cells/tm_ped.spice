* tm_ped
.subckt tm_ped VDD VSS nb pb vcm vhi t31 SENSE_P SENSE_N DRIVE_P DRIVE_N RSTN TSTROBE vsum sq_s XORQ DRVQ

* sense slicer
XSA1 sa1 SENSE_P sat VSS sg13_lv_nmos w=4u l=1u ng=2 $ L=1u keeps Vgs low at mid-rail, slow
XSA2 sa2 SENSE_N sat VSS sg13_lv_nmos w=4u l=1u ng=2 $ matched to XSA1
XSA3 sa1 sa1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ short L for a fast mirror pole
XSA4 sa2 sa1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ mirror output
XSA5 sat nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ tail 20 uA, two units
XSA6 sa3 sa2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ twice XSA4, 20 uA at balance
XSA7 sa3 nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ second-stage sink 20 uA
XSA8 s sa3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ squaring inverter
XSA9 s sa3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ squaring inverter

* drive delay match
* The sense crosses zero at 0.5 to 1.6 mV/ns and meets the full linear delay of its slicer, while the
* drive switches the pair of its slicer fully. XDC loads the drive slicer's first-stage output, which
* then slews at the 20 uA tail, so the drive edge waits on the same transistors and bias as the sense
* edge and on no resistor.
XDC da2 VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF; with its track it sets the drive delay of the ped null on the extracted cell

* drive slicer, a copy of the sense slicer
XDA1 da1 DRIVE_P dat VSS sg13_lv_nmos w=4u l=1u ng=2 $ same as XSA1 for equal delay
XDA2 da2 DRIVE_N dat VSS sg13_lv_nmos w=4u l=1u ng=2 $ same as XSA2
XDA3 da1 da1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XSA3
XDA4 da2 da1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XSA4
XDA5 dat nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ same as XSA5
XDA6 da3 da2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ same as XSA6
XDA7 da3 nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ same as XSA7
XDA8 d da3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XSA8
XDA9 d da3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XSA9

* complements, equal loads on both slicers
XIS1 sn s VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XIS2 sn s VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XID1 dn d VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XIS1
XID2 dn d VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XIS2

* XNOR, high while the slicers agree
XX1 xa s VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down s and dn
XX2 xnr dn xa VSS sg13_lv_nmos w=1u l=0.13u $ pull-down s and dn
XX3 xb sn VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down sn and d
XX4 xnr d xb VSS sg13_lv_nmos w=1u l=0.13u $ pull-down sn and d
XX5 xc sn VDD VDD sg13_lv_pmos w=2u l=0.13u $ pull-up both high
XX6 xnr dn xc VDD sg13_lv_pmos w=2u l=0.13u $ pull-up both high
XX7 xd s VDD VDD sg13_lv_pmos w=2u l=0.13u $ pull-up both low
XX8 xnr d xd VDD sg13_lv_pmos w=2u l=0.13u $ pull-up both low

* balanced output into the filters
XXB1 xor xnr VSS VSS sg13_lv_nmos w=1u l=0.13u $ predriver
XXB2 xor xnr VDD VDD sg13_lv_pmos w=2u l=0.13u $ predriver
XXB3 xo xor VSS VSS sg13_lv_nmos w=4u l=0.13u $ about 150 ohm on
XXB4 xo xor VDD VDD sg13_lv_pmos w=11u l=0.13u ng=2 $ wider by the mobility ratio to match XXB3

* prefilter of the integral path
XRF1 xo pf1 VSS rsil w=0.5u l=2857u $ 40 kohm
XCF1 pf1 VSS cap_cmim w=81.6u l=81.6u $ 10 pF
XRF2 pf1 pf2 VSS rsil w=0.5u l=2857u $ 40 kohm
XCF2 pf2 VSS cap_cmim w=81.6u l=81.6u $ 10 pF

* OTA bias and freeze
* Freeze turns the cascodes off and grounds the mirror gate, so the pair and the sources keep running into
* the fold nodes and V_OEA sees only off devices. Cutting the sources instead left the fold nodes to
* discharge, and the OTA took microseconds to restart.
XFZ1 nb frzn ntg VSS sg13_lv_nmos w=1u l=1u $ pass at bias level, no DC current
XFZ2 ntg frz VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ cuts the clamps and the cascode bias
XFZ6 pc frzn VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ turns the cascodes off so the fold nodes cannot bleed into V_OEA
XFZ4 om frz VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ grounds the floating mirror gate, else it bleeds V_OEA
XOA1 pg nb VSS VSS sg13_lv_nmos w=0.5u l=12u $ same as the tail, so the fold current tracks it at every corner
XOA2 pg pg VDD VDD sg13_lv_pmos w=20u l=10u $ diode of the PMOS sources
XOA3 pc ntg VSS VSS sg13_lv_nmos w=0.5u l=30u $ cascode bias feed, about 0.15 uA
XOA4 pc pc VDD VDD sg13_lv_pmos w=0.5u l=5u $ small W/L, Vsg 0.2 V above the cascodes

* folded-cascode integrator OTA
XOI1 f1 pf2 ot VSS sg13_lv_nmos w=20u l=8u ng=4 $ large area for offset, weak inversion for gm/C
XOI2 f2 vcm ot VSS sg13_lv_nmos w=20u l=8u ng=4 $ matched to XOI1
XOI3 ot nb VSS VSS sg13_lv_nmos w=0.5u l=12u $ tail about 0.35 uA sets gm near 5 uS
XOI4 f1 pg VDD VDD sg13_lv_pmos w=20u l=10u $ source equal to the tail, weak inversion leaves 0.2 V for the fold
XOI5 f2 pg VDD VDD sg13_lv_pmos w=20u l=10u $ matched to XOI4, area for offset
XOI6 om pc f1 VDD sg13_lv_pmos w=2u l=1u $ cascode
XOI7 oea pc f2 VDD sg13_lv_pmos w=2u l=1u $ cascode
XOI8 om om VSS VSS sg13_lv_nmos w=0.5u l=20u $ long mirror, low gm/I for offset, small gate for a fast restart
XOI9 oea om VSS VSS sg13_lv_nmos w=0.5u l=20u $ matched to XOI8
XCI oea VSS cap_cmim w=155u l=155u $ 36 pF, gm/C near 138e3 rad/s puts K near 280 krad/s

* V_OEA clamps
* Above vhi the switch drains the fold current on f2. Below vcm it grounds the mirror gate instead,
* because draining f1 there collapsed both fold nodes and left V_OEA undriven. An inverter follows
* each comparator because the comparator output cannot fall below its tail node.
XCH1 cha oea cht VSS sg13_lv_nmos w=1u l=1u $ comparator pair at mid-rail
XCH2 chb vhi cht VSS sg13_lv_nmos w=1u l=1u $ gate only, no DC current from the tap
XCH3 chb chb VDD VDD sg13_lv_pmos w=1u l=1u $ mirror diode on the reference side
XCH4 cha chb VDD VDD sg13_lv_pmos w=1u l=1u $ high while V_OEA is below vhi
XCH5 cht ntg VSS VSS sg13_lv_nmos w=0.5u l=12u $ tail about 0.35 uA
XCH6 chn cha VSS VSS sg13_lv_nmos w=0.5u l=1u $ weak NMOS lifts the inverter threshold
XCH7 chn cha VDD VDD sg13_lv_pmos w=1u l=0.13u $ inverter
XCH8 f2 chn chs VSS sg13_lv_nmos w=0.5u l=0.13u $ clamp switch
XCH9 chs ntg VSS VSS sg13_lv_nmos w=1u l=12u $ twice the tail, more than the fold current
XCL1 cla oea clt VSS sg13_lv_nmos w=1u l=1u $ comparator pair at mid-rail
XCL2 clb vcm clt VSS sg13_lv_nmos w=1u l=1u $ gate only
XCL3 cla cla VDD VDD sg13_lv_pmos w=1u l=1u $ mirror diode on the V_OEA side
XCL4 clb cla VDD VDD sg13_lv_pmos w=1u l=1u $ high while V_OEA is above vcm
XCL5 clt ntg VSS VSS sg13_lv_nmos w=0.5u l=12u $ tail about 0.35 uA
XCL6 cln clb VSS VSS sg13_lv_nmos w=0.5u l=1u $ weak NMOS lifts the inverter threshold
XCL7 cln clb VDD VDD sg13_lv_pmos w=1u l=0.13u $ inverter
XCL8 om cln VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clamp switch, stops the mirror as the freeze does

* preset to mid-range while RSTN is low
XRS1 rstb RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ reset inverter
XRS2 rstb RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u $ reset inverter
XRS3 t31 rstb oea VSS sg13_lv_nmos w=1u l=1u $ long L conducts at mid-rail and leaks little
XRS4 t31 RSTN oea VDD sg13_lv_pmos w=2u l=1u $ parallel PMOS

* V_OEA follower
XBU1 bm oea bt VSS sg13_lv_nmos w=20u l=1u ng=4 $ wide for loop gain
XBU2 vb vbf bt VSS sg13_lv_nmos w=20u l=1u ng=4 $ feedback side
XRBF vb vbf VSS rsil w=1u l=2u $ 23 ohm link, series injection point of the stability bench
XBU3 bm bm VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ mirror diode
XBU4 vb bm VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ mirror output
XBU5 bt nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ tail 40 uA, four units

* proportional path
* Its own four-section prefilter has poles between 3 and 20 Mrad/s, above the 0.3 to 0.5 Mrad/s
* crossover. The integral prefilter is too slow for this path, and a shared faster one left so much
* ripple at the OTA that its weak-inversion pair lost 44% of its gm.
XRP1 xo pq1 VSS rsil w=0.5u l=714u $ 10 kohm
XCP1 pq1 VSS cap_cmim w=100u l=100u $ 15 pF
XRP2 pq1 pq2 VSS rsil w=0.5u l=1429u $ 20 kohm, impedance doubles each section to limit loading
XCP2 pq2 VSS cap_cmim w=70.7u l=70.7u $ 7.5 pF
XRP3 pq2 pq3 VSS rsil w=0.5u l=2857u $ 40 kohm
XCP3 pq3 VSS cap_cmim w=49.7u l=49.7u $ 3.7 pF
XRP4 pq3 pp VSS rsil w=0.5u l=2857u $ 40 kohm, half of 80 kohm
XRP5 pp pf3 VSS rsil w=0.5u l=2857u $ 40 kohm
XCP4 pf3 VSS cap_cmim w=36.5u l=36.5u $ 2 pF, gate load only

* proportional transconductor
* The pair is degenerated by 80 kohm, so gm2 is 1/(1/gm + 40 kohm) and gm2 R_s stays within 1.04
* to 1.08 over the corners. An undegenerated weak-inversion pair gave 19% more gain at slow than at
* typical and lost gain to the ripple. The tails take the freeze-gated bias ntg: in a hold both halves
* stop together and vsum rests on the held V_OEA, instead of on a static XOR's full-scale error.
XPI1 pd pf3 ps1 VSS sg13_lv_nmos w=10u l=1u ng=2 $ weak inversion, 1/gm small against the degeneration
XPI2 vsum vcm ps2 VSS sg13_lv_nmos w=10u l=1u ng=2 $ matched to XPI1
XRG1 ps1 pm VSS rsil w=0.5u l=2857u $ 40 kohm, half of the degeneration
XRG2 pm ps2 VSS rsil w=0.5u l=2857u $ 40 kohm
XPT1 ps1 ntg VSS VSS sg13_lv_nmos w=1u l=1u $ about 5 uA, linear to about +-200 mV at the gate; off in a hold
XPT2 ps2 ntg VSS VSS sg13_lv_nmos w=1u l=1u $ matched to XPT1
XPI3 pd pd VDD VDD sg13_lv_pmos w=2u l=1u $ mirror diode
XPI4 vsum pd VDD VDD sg13_lv_pmos w=2u l=1u $ mirror output, sources current into vsum as pf3 rises

* sum, vsum = V_OEA + gm2 R_s (pf3 - vcm)
* The PI zero is gm2 R_s C / gm1, set on the tank pole with R_s.
XRSUM vb vsum VSS rsil w=0.5u l=4734u $ R_s 66.3 kohm, proportional gain near 1.07
XCS vsum VSS cap_cmim w=36.5u l=36.5u $ 2 pF, last ripple pole with R_s and the V_TH load

* drive-activity timers, one reset by each drive level
XHC1 h1 pb VDD VDD sg13_lv_pmos w=0.5u l=8u $ about 0.15 uA charge current
XHC2 h2 pb VDD VDD sg13_lv_pmos w=0.5u l=8u $ about 0.15 uA charge current
XHR1 h1 d VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ resets h1 while the drive is high
XHR2 h2 dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ resets h2 while the drive is low
XHK1 h1 VSS cap_cmim w=18u l=18u $ 0.5 pF, trips after about 2 us without an edge
XHK2 h2 VSS cap_cmim w=18u l=18u $ 0.5 pF
XHI1 a1 h1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ timer threshold
XHI2 a1 h1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ timer threshold
XHI3 a2 h2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ timer threshold
XHI4 a2 h2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ timer threshold
XST1 stn TSTROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ strobe inverter
XST2 stn TSTROBE VDD VDD sg13_lv_pmos w=1u l=0.13u $ strobe inverter

* freeze while TSTROBE is high, RSTN is low or a timer has expired
XNA1 frz stn na1 VSS sg13_lv_nmos w=1u l=0.13u $ NAND4 stack
XNA2 na1 a1 na2 VSS sg13_lv_nmos w=1u l=0.13u $ NAND4 stack
XNA3 na2 a2 na3 VSS sg13_lv_nmos w=1u l=0.13u $ NAND4 stack
XNA4 na3 RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u $ NAND4 stack
XNA5 frz stn VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND4 pull-up
XNA6 frz a1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND4 pull-up
XNA7 frz a2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND4 pull-up
XNA8 frz RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND4 pull-up
XNI1 frzn frz VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ freeze complement
XNI2 frzn frz VDD VDD sg13_lv_pmos w=1u l=0.13u $ freeze complement

* output buffers
XOB1 sq_s sn VSS VSS sg13_lv_nmos w=1u l=0.13u $ sq_s for the peak detector
XOB2 sq_s sn VDD VDD sg13_lv_pmos w=2u l=0.13u $ sq_s for the peak detector
XOB3 DRVQ dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drive copy for the controller
XOB4 DRVQ dn VDD VDD sg13_lv_pmos w=1u l=0.13u $ drive copy for the controller
XOB5 xorb xor VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ XOR copy for the controller
XOB6 xorb xor VDD VDD sg13_lv_pmos w=1u l=0.13u $ XOR copy for the controller
XOB7 XORQ xorb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ XOR copy for the controller
XOB8 XORQ xorb VDD VDD sg13_lv_pmos w=1u l=0.13u $ XOR copy for the controller

.ends tm_ped
