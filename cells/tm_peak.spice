* tm_peak
.subckt tm_peak VDD VSS nb pb vcm agc_p sq_s vrefa pk pkref phw phr

* phase generator
XGI1 sqb sq_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XGI2 sqb sq_s VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XGA1 wa sqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down
XGA2 wa rd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down
XGA3 wa1 sqb VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pull-up, twice wide
XGA4 wa rd wa1 VDD sg13_lv_pmos w=2u l=0.13u $ series pull-up, twice wide
XGB1 ra sq_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down
XGB2 ra wd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down
XGB3 ra1 sq_s VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pull-up, twice wide
XGB4 ra wd ra1 VDD sg13_lv_pmos w=2u l=0.13u $ series pull-up, twice wide
XGW1 phwb wa VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, drives the RC delay
XGW2 phwb wa VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter, drives the RC delay
XGW3 phw phwb VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the wire to the error amplifier
XGW4 phw phwb VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the wire to the error amplifier
XGR1 phrb ra VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, drives the RC delay
XGR2 phrb ra VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter, drives the RC delay
XGR3 phr phrb VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the wire to the error amplifier
XGR4 phr phrb VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the wire to the error amplifier

* non-overlap delays
* The gap after phr is also the reset slot, so each delay is an RC of about 10 ns rather than a gate delay.
XDW1 phwb wdr VSS rsil w=0.5u l=1428u $ 20 kohm
XDW2 wdr VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, 10 ns with XDW1
XDW3 wd wdr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XDW4 wd wdr VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XDR1 phrb rdr VSS rsil w=0.5u l=1428u $ 20 kohm
XDR2 rdr VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, 10 ns with XDR1
XDR3 rd rdr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XDR4 rd rdr VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter

* reset while sq_s is high and both phases are low
XRN1 rst sqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR3 pull-down
XRN2 rst phw VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR3 pull-down
XRN3 rst phr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR3 pull-down
XRN4 rn1 sqb VDD VDD sg13_lv_pmos w=3u l=0.13u $ three-high pull-up
XRN5 rn2 phw rn1 VDD sg13_lv_pmos w=3u l=0.13u $ three-high pull-up
XRN6 rst phr rn2 VDD sg13_lv_pmos w=3u l=0.13u $ three-high pull-up

* signal path
* The charger mirrors only the excess of the input side, so pk can rise but never be pulled down by the loop.
XPA1 po agc_p pt VSS sg13_lv_nmos w=4u l=1u ng=2 $ input pair at mid-rail, long L, light load on agc_p
XPA2 pm pk pt VSS sg13_lv_nmos w=4u l=1u ng=2 $ matched to XPA1
XPA3 pt nb VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA tail, one nb unit
XPA4 pm pm VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ wide mirror stays saturated with po near VDD-0.3
XPA5 po pm VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ matched to XPA4
XPA6 po po VDD VDD sg13_lv_pmos w=1u l=1u $ takes the excess current, small for a low po
XPA7 pk po VDD VDD sg13_lv_pmos w=1u l=1u $ charger, 1:1 copy of XPA6, about 4 uA at full slew
XPA8 po phw VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the charger off outside phw
XPA9 pk rst VSS VSS sg13_lv_nmos w=1u l=0.13u $ reset to VSS in the 10 ns slot
XPA10 pk VSS cap_cmim w=25.8u l=25.8u $ 1 pF write capacitor, twice the sampling capacitor

* replica path for vrefa, a copy of the signal path
* The replica meets vrefa as a step and keeps charging to the end of phw, while the signal path
* stops at the peak. XRA2 is made wider so pkref settles about 5 mV lower, which cancels that difference.
XRA1 ro vrefa rt VSS sg13_lv_nmos w=4u l=1u ng=2 $ copy of XPA1
XRA2 rm pkref rt VSS sg13_lv_nmos w=4.34u l=1u ng=2 $ 8.5 % wider than XPA2, pkref about 5 mV low
XRA3 rt nb VSS VSS sg13_lv_nmos w=2u l=1u $ copy of XPA3
XRA4 rm rm VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ copy of XPA4
XRA5 ro rm VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ copy of XPA5
XRA6 ro ro VDD VDD sg13_lv_pmos w=1u l=1u $ copy of XPA6
XRA7 pkref ro VDD VDD sg13_lv_pmos w=1u l=1u $ copy of XPA7
XRA8 ro phw VDD VDD sg13_lv_pmos w=1u l=0.13u $ copy of XPA8
XRA9 pkref rst VSS VSS sg13_lv_nmos w=1u l=0.13u $ copy of XPA9
XRA10 pkref VSS cap_cmim w=25.8u l=25.8u $ copy of XPA10

* wire loads
XW1 po VSS cparasitic c=5f
XW2 ro VSS cparasitic c=5f
XW3 pk VSS cparasitic c=5f
XW4 pkref VSS cparasitic c=5f
XW5 rst VSS cparasitic c=5f
XW6 phw VSS cparasitic c=10f
XW7 phr VSS cparasitic c=10f
.ends tm_peak
