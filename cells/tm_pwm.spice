* tm_pwm
.subckt tm_pwm VDD VSS nb pb agc_p agc_n vth PWM

* comparator A, agc_p against vth
XMA1 da agc_p ta VSS sg13_lv_nmos w=16u l=1u ng=4 $ wide pair in weak inversion, leaves the tail 0.24 V at slow
XMA2 o1a vth ta VSS sg13_lv_nmos w=16u l=1u ng=4 $ matched to XMA1
XMA3 da da VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror load, short L for a fast o1a
XMA4 o1a da VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror output
XMA5 ta nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ tail 20 uA, two unit mirrors
XMA6 o2a o1a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ second stage, twice XMA4 for 20 uA at balance, short L for speed
XMA7 o2a nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ second-stage sink 20 uA
XMA8 qa o2a VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ squaring inverter
XMA9 qa o2a VDD VDD sg13_lv_pmos w=1u l=0.13u $ squaring inverter

* comparator B, agc_n against vth
XMB1 db agc_n tb VSS sg13_lv_nmos w=16u l=1u ng=4 $ same as comparator A for equal delay
XMB2 o1b vth tb VSS sg13_lv_nmos w=16u l=1u ng=4 $ matched to XMB1
XMB3 db db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror load
XMB4 o1b db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror output
XMB5 tb nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ tail 20 uA
XMB6 o2b o1b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ second stage
XMB7 o2b nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ second-stage sink 20 uA
XMB8 qb o2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ squaring inverter
XMB9 qb o2b VDD VDD sg13_lv_pmos w=1u l=0.13u $ squaring inverter

* window NOR, high while both inputs are below vth
XMN1 win qa VSS VSS sg13_lv_nmos w=1u l=0.13u $ NOR pull-down
XMN2 win qb VSS VSS sg13_lv_nmos w=1u l=0.13u $ NOR pull-down
XMN3 nor_m qa VDD VDD sg13_lv_pmos w=3u l=0.13u $ series pull-up, wide for equal edges
XMN4 win qb nor_m VDD sg13_lv_pmos w=3u l=0.13u $ series pull-up

* output driver into 2 pF
XMD1 winb win VSS VSS sg13_lv_nmos w=1u l=0.13u $ taper stage
XMD2 winb win VDD VDD sg13_lv_pmos w=2u l=0.13u $ taper stage
XMD3 PWM winb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ drives 2 pF in about 1 ns
XMD4 PWM winb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ drives 2 pF in about 1 ns

* threshold hold cap
XCTH vth VSS cap_cmim w=36.5u l=36.5u $ 2 pF, absorbs comparator kickback

* wire loads
XCw1 o1a VSS cparasitic c=5f
XCw2 o1b VSS cparasitic c=5f
XCw3 o2a VSS cparasitic c=5f
XCw4 o2b VSS cparasitic c=5f
XCw5 win VSS cparasitic c=5f
XCw6 winb VSS cparasitic c=10f
XCw7 vth VSS cparasitic c=20f
.ends tm_pwm
