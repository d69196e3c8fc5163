* tm_tdac
.subckt tm_tdac VDD VSS TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 TSTROBE vsum vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* code bit buffers
XIB0N c0b TCODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ bit inverter
XIB0P c0b TCODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ bit inverter
XIT0N c0 c0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ restores true bit from the pin
XIT0P c0 c0b VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores true bit from the pin
XIB1N c1b TCODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ bit inverter
XIB1P c1b TCODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ bit inverter
XIT1N c1 c1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ restores true bit from the pin
XIT1P c1 c1b VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores true bit from the pin
XIB2N c2b TCODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ bit inverter
XIB2P c2b TCODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ bit inverter
XIT2N c2 c2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ restores true bit from the pin
XIT2P c2 c2b VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores true bit from the pin
XIB3N c3b TCODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ bit inverter
XIB3P c3b TCODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ bit inverter
XIT3N c3 c3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ restores true bit from the pin
XIT3P c3 c3b VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores true bit from the pin
XIB4N c4b TCODE4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ bit inverter
XIB4P c4b TCODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u $ bit inverter
XIT4N c4 c4b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ restores true bit from the pin
XIT4P c4 c4b VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores true bit from the pin

* 32:1 tree, LSB first
* NMOS passes only: the taps lie between vcm and vcm + 0.7*VDD/8 (0.54 to 0.64 V at 1.08 V), so a
* gate at VDD keeps every pass on with its body effect at the slow corner, and each 2:1 stage needs
* two devices instead of four. The tree idles in normal operation and every device of it costs loop
* run time, so the PMOS halves were dropped. The tdac bench settles into 2 pF within 0.5 mV in
* 0.42/0.65/0.40 us at code 22 (typ/slow/fast) and 0.77 us at code 31 (slow), faster than the
* transmission-gate tree it replaces (0.53/0.80/0.48 us at code 22).
XS0_0LN t0 c0b m0_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_0HN t1 c0 m0_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_1LN t2 c0b m0_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_1HN t3 c0 m0_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_2LN t4 c0b m0_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_2HN t5 c0 m0_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_3LN t6 c0b m0_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_3HN t7 c0 m0_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_4LN t8 c0b m0_4 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_4HN t9 c0 m0_4 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_5LN t10 c0b m0_5 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_5HN t11 c0 m0_5 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_6LN t12 c0b m0_6 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_6HN t13 c0 m0_6 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_7LN t14 c0b m0_7 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_7HN t15 c0 m0_7 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_8LN t16 c0b m0_8 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_8HN t17 c0 m0_8 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_9LN t18 c0b m0_9 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_9HN t19 c0 m0_9 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_10LN t20 c0b m0_10 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_10HN t21 c0 m0_10 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_11LN t22 c0b m0_11 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_11HN t23 c0 m0_11 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_12LN t24 c0b m0_12 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_12HN t25 c0 m0_12 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_13LN t26 c0b m0_13 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_13HN t27 c0 m0_13 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_14LN t28 c0b m0_14 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_14HN t29 c0 m0_14 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_15LN t30 c0b m0_15 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS0_15HN t31 c0 m0_15 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_0LN m0_0 c1b m1_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_0HN m0_1 c1 m1_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_1LN m0_2 c1b m1_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_1HN m0_3 c1 m1_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_2LN m0_4 c1b m1_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_2HN m0_5 c1 m1_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_3LN m0_6 c1b m1_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_3HN m0_7 c1 m1_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_4LN m0_8 c1b m1_4 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_4HN m0_9 c1 m1_4 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_5LN m0_10 c1b m1_5 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_5HN m0_11 c1 m1_5 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_6LN m0_12 c1b m1_6 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_6HN m0_13 c1 m1_6 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_7LN m0_14 c1b m1_7 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS1_7HN m0_15 c1 m1_7 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_0LN m1_0 c2b m2_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_0HN m1_1 c2 m2_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_1LN m1_2 c2b m2_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_1HN m1_3 c2 m2_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_2LN m1_4 c2b m2_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_2HN m1_5 c2 m2_2 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_3LN m1_6 c2b m2_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS2_3HN m1_7 c2 m2_3 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS3_0LN m2_0 c3b m3_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS3_0HN m2_1 c3 m3_0 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS3_1LN m2_2 c3b m3_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS3_1HN m2_3 c3 m3_1 VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS4_0LN m3_0 c4b vdac VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD
XS4_0HN m3_1 c4 vdac VSS sg13_lv_nmos w=4u l=1u $ NMOS pass, long L for its low threshold: taps lie 0.54 to 0.71 V, gate at VDD

* threshold mux, DAC while TSTROBE is high
XIMN sb TSTROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ strobe inverter
XIMP sb TSTROBE VDD VDD sg13_lv_pmos w=1u l=0.13u $ strobe inverter
XITN s sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ strobe buffer
XITP s sb VDD VDD sg13_lv_pmos w=1u l=0.13u $ strobe buffer
XMXLN vsum sb vth VSS sg13_lv_nmos w=4u l=1u $ loop path, long L for mid-rail conduction
XMXLP vsum s vth VDD sg13_lv_pmos w=8u l=1u $ loop path
XMXDN vdac s vth VSS sg13_lv_nmos w=4u l=1u $ DAC path
XMXDP vdac sb vth VDD sg13_lv_pmos w=8u l=1u $ DAC path

* wire loads
XCw1 vdac VSS cparasitic c=20f
XCw2 vth VSS cparasitic c=10f
XCw3 s VSS cparasitic c=5f
XCw4 sb VSS cparasitic c=5f
.ends tm_tdac
