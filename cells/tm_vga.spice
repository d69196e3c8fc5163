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
XCLP SENSE_P gp cap_cmim w=36u l=36u $ 1.94 pF, sized on the vga bench for a lag near -3.8 ns
XCLN SENSE_N gn cap_cmim w=36u l=36u $ matched to XCLP

* input stage
* The pair wells stay on VDD. Wells tied to the sources lowered the sources by 50 mV but tripled
* the second harmonic of the pseudo-differential drive.
XM1P d1n gp s1p VDD sg13_lv_pmos w=40u l=1u ng=8 $ wide for gm at 40 uA
XM1N d1p gn s1n VDD sg13_lv_pmos w=40u l=1u ng=8 $ matched to XM1P
XT1P s1p pb VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ 40 uA
XT1N s1n pb VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ 40 uA
XRS1 s1p s1n VSS rsil w=0.5u l=284u $ 4 kohm, first-stage gain against linearity at 100 mV

* replica load
* The diode runs at the density of the output pair, so the output sources sit near
* 40 uA * 5.5 kohm = 0.22 V at every corner.
XRL1P d1n rx VSS rsil w=0.5u l=392u $ 5.5 kohm, small for a short d1 time constant
XRL1N d1p rx VSS rsil w=0.5u l=392u $ matched to XRL1P
XD1 rx rx VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ 80 uA at the density of XM2P

* gain control
* The follower lifts the shunt gate to VDD at the top of the vctrl range, which a gate on vctrl
* cannot reach at 1.08 V. Raising vctrl turns the shunt on and lowers the gain.
XQ1 vg vctrl VSS vg sg13_lv_pmos w=16u l=1u ng=2 $ well on its source for a small shift
XRQ VDD vg VSS rsil w=0.5u l=2857u $ 40 kohm, about 20 uA at most, at the lowest vctrl
XMV d1n vg d1p VSS sg13_lv_nmos w=8u l=1u $ triode shunt, the widest that leaves the top gain at fast

* output stage
* Resistor tails make the pair current the replica level over an equal rsil, so it tracks the
* first stage. Current sinks from nb here doubled the THD of agc_p with the comparators attached.
XM2P agc_p d1n s2p VSS sg13_lv_nmos w=16u l=1u ng=4 $ near weak inversion for a low d1 level
XM2N agc_n d1p s2n VSS sg13_lv_nmos w=16u l=1u ng=4 $ matched to XM2P
XRT2P s2p VSS VSS rsil w=0.5u l=392u $ 5.5 kohm, 40 uA at the replica level, equal to XRL1P
XRT2N s2n VSS VSS rsil w=0.5u l=392u $ matched to XRT2P
XRS2 s2p s2n VSS rsil w=0.5u l=113u $ 1.6 kohm, light degeneration for gain
XP2P agc_p pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 20 uA, the common-mode loop adds the rest
XP2N agc_n pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ matched to XP2P
XI2P agc_p pcm VDD VDD sg13_lv_pmos w=9u l=2u $ 20 uA, nine times XC3 so pcm sits at dc
XI2N agc_n pcm VDD VDD sg13_lv_pmos w=9u l=2u $ matched to XI2P
XRL2P agc_p ocm VSS rsil w=0.5u l=4286u $ 60 kohm load, its centre tap senses the common mode
XRL2N agc_n ocm VSS rsil w=0.5u l=4286u $ matched to XRL2P

* common-mode feedback
XC1 dc ocm c1s VSS sg13_lv_nmos w=8u l=1u ng=2 $ mid-rail input, L = 1 um
XC2 pcm vcm c2s VSS sg13_lv_nmos w=8u l=1u ng=2 $ matched to XC1
XRD1 c1s tc VSS rsil w=0.5u l=1429u $ 20 kohm, halves the gm
XRD2 c2s tc VSS rsil w=0.5u l=1429u $ matched to XRD1
XCT tc nb VSS VSS sg13_lv_nmos w=1u l=1u $ 5 uA
XC3 dc dc VDD VDD sg13_lv_pmos w=1u l=2u $ diode
XC4 pcm dc VDD VDD sg13_lv_pmos w=1u l=2u $ mirror output
* Compensate across the injection stage to the centre tap. The tap resistance is the nulling
* resistor. A cap from pcm to a rail leaves two integrators in the loop.
XCC pcm ocm cap_cmim w=25u l=25u $ 0.94 pF Miller

* wire loads
XW1 gp VSS cparasitic c=10f
XW2 gn VSS cparasitic c=10f
XW3 d1n VSS cparasitic c=10f
XW4 d1p VSS cparasitic c=10f
XW5 s2p VSS cparasitic c=5f
XW6 s2n VSS cparasitic c=5f
XW7 ocm VSS cparasitic c=5f
XW8 agc_p VSS cparasitic c=20f
XW9 agc_n VSS cparasitic c=20f
XW10 pcm VSS cparasitic c=10f
XW11 vg VSS cparasitic c=5f
.ends tm_vga
