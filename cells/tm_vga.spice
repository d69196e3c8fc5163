* tm_vga
.subckt tm_vga VDD VSS nb pb vcm SENSE_P SENSE_N vctrl agc_p agc_n

* attenuators
* The bottoms go to VSS, so the input gates sit at VDD/4 and follow the supply. Each pin then
* sinks about 15 uA from VMID, equal on both pins.
XRA1P SENSE_P gp VSS rsil w=0.5u l=1429u $ 20 kohm, 2:1 with XRA2P
XRA2P gp VSS VSS rsil w=0.5u l=1429u $ 20 kohm
XRA1N SENSE_N gn VSS rsil w=0.5u l=1429u $ matched to XRA1P
XRA2N gn VSS VSS rsil w=0.5u l=1429u $ matched to XRA2P

* window lead
* A capacitor across each top resistor leads by about R*C/2. It follows the rsil and cmim
* corners as the RC lags of the later nodes do.
XCLP SENSE_P gp cap_cmim w=33u l=33u $ 1.63 pF, sized on the vga bench for a net lead of 2 ns
XCLN SENSE_N gn cap_cmim w=33u l=33u $ matched to XCLP

* input stage
XM1P d1n gp s1p VDD sg13_lv_pmos w=10u l=1u ng=2 $ PMOS pair for gates at VDD/4, L = 1 um
XM1N d1p gn s1n VDD sg13_lv_pmos w=10u l=1u ng=2 $ matched to XM1P
XT1P s1p pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 20 uA
XT1N s1n pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 20 uA
XRS1 s1p s1n VSS rsil w=0.5u l=429u $ 6 kohm, 100 mV at the gate moves 28% of the tail
XK1P d1n nb VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA, leaves 10 uA in the load
XK1N d1p nb VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA
XRL1P d1n VSS VSS rsil w=0.5u l=1786u $ 25 kohm, common mode near 0.25 V
XRL1N d1p VSS VSS rsil w=0.5u l=1786u $ matched to XRL1P

* gain control
* Raising vctrl turns the shunt on and lowers the gain.
XMV d1n vctrl d1p VSS sg13_lv_nmos w=6u l=1u $ triode shunt at a low common mode

* output stage
XM2P agc_p d1n s2 VDD sg13_lv_pmos w=24u l=1u ng=6 $ wide for gm at 40 uA
XM2N agc_n d1p s2 VDD sg13_lv_pmos w=24u l=1u ng=6 $ matched to XM2P
XT2 s2 pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 $ 80 uA
XK2P agc_p nb VSS VSS sg13_lv_nmos w=10u l=1u ng=5 $ 50 uA, 10 uA above the pair, unit L to track the nb mirror
XK2N agc_n nb VSS VSS sg13_lv_nmos w=10u l=1u ng=5 $ 50 uA
XI2P agc_p pcm VDD VDD sg13_lv_pmos w=4u l=2u $ 10 uA, four times XC3
XI2N agc_n pcm VDD VDD sg13_lv_pmos w=4u l=2u $ matched to XI2P
XRL2P agc_p ocm VSS rsil w=0.5u l=2143u $ 30 kohm load, its centre tap senses the common mode
XRL2N agc_n ocm VSS rsil w=0.5u l=2143u $ matched to XRL2P

* common-mode feedback
XC1 dc ocm c1s VSS sg13_lv_nmos w=8u l=1u ng=2 $ mid-rail input, L = 1 um
XC2 pcm vcm c2s VSS sg13_lv_nmos w=8u l=1u ng=2 $ matched to XC1
XRD1 c1s tc VSS rsil w=0.5u l=1429u $ 20 kohm, halves the gm
XRD2 c2s tc VSS rsil w=0.5u l=1429u $ matched to XRD1
XCT tc nb VSS VSS sg13_lv_nmos w=1u l=1u $ 5 uA
XC3 dc dc VDD VDD sg13_lv_pmos w=1u l=2u $ diode
XC4 pcm dc VDD VDD sg13_lv_pmos w=1u l=2u $ mirror output
* Compensate across the injection stage to the centre tap. The 15 kohm of the tap is the
* nulling resistor. A cap from pcm to a rail leaves two integrators in the loop.
XCC pcm ocm cap_cmim w=25u l=25u $ 0.94 pF Miller, 69 degrees at typical

* wire loads
XW1 gp VSS cparasitic c=10f
XW2 gn VSS cparasitic c=10f
XW3 d1n VSS cparasitic c=10f
XW4 d1p VSS cparasitic c=10f
XW5 s2 VSS cparasitic c=5f
XW6 ocm VSS cparasitic c=5f
XW7 agc_p VSS cparasitic c=20f
XW8 agc_n VSS cparasitic c=20f
XW9 pcm VSS cparasitic c=10f
.ends tm_vga
