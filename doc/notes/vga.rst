VGA (tm_vga)
============

Design
------

The sense pins reach the input stage through rsil 2:1 attenuators whose bottoms
go to VSS, so the input gates sit at VDD/4 and follow the supply. A capacitor
across each top resistor gives the window lead. The input stage is a PMOS pair
with separate 20 uA tails and a 6 kohm rsil link between its sources. It turns
the pseudo-differential sense signal into a balanced one on d1n/d1p, which are
loaded by 25 kohm to VSS and a 10 uA sink each (common mode near 0.25 V).

Gain is set by an NMOS triode shunt (XMV) across d1n/d1p. Because the shunt sits
at a low common mode, vctrl between 0.15 V and VDD-0.15 V covers the range at
every corner. Raising vctrl turns the shunt on and lowers the gain. This is the
same sense as the first cut, so the error amplifier keeps its sign.

The output stage is a PMOS pair on an 80 uA tail with 50 uA sinks and two
30 kohm load resistors whose centre tap (ocm) senses the output common mode.
The common-mode loop compares ocm with vcm in a degenerated NMOS pair, and the
mirror output pcm drives two PMOS injection devices (about 10 uA each) into the
outputs. The loop is compensated by a 0.94 pF Miller capacitor from pcm to ocm,
with the centre-tap resistance as the nulling resistor. vcm only reaches a gate,
so no DC current is drawn from the ladder tap.

Ports
-----

======== ========= ===========================================================
Pin      Direction Description
======== ========= ===========================================================
VDD, VSS supply    1.08 to 1.32 V
nb       input     IBIAS node, unit NMOS w=2u l=1u = 10 uA
pb       input     PMOS reference, unit PMOS w=4u l=1u = 10 uA
vcm      input     VDD/2 ladder tap, gate load only
SENSE_P  input     sense sine through 200 ohm, about 15 uA DC into the cell
SENSE_N  input     VMID through 200 ohm, loaded as SENSE_P
vctrl    input     gain control, higher vctrl gives less gain
agc_p/n  output    balanced output around vcm, A = VDD/8 per side
======== ========= ===========================================================

Benches
-------

You run the open-loop bench with::

    signoff sim signoff/tonus_match.toml vga --corner typ_1p20V_27C

It bisects a DC vctrl (through 10 kohm) for A = VDD/8 at 63 and 200 mV of
sense, then takes THD (agc_p alone, 2nd to 9th harmonic over two periods), the
output common-mode error, the lag of the agc_p-agc_n zero crossings behind
SENSE_P-vmid (negative is a lead) and the cell's own supply current. The outputs
carry tm_pwm with V_TH at vcm + 0.5*A and 40 fF of wire each. A vctrl of -1
means that A is not reached inside the range.

You run the loop bench with::

    signoff sim signoff/tonus_match.toml stab_vga --corner typ_1p20V_27C

It drives the vcm port through an AC source and takes T = H/(1-H) with
H = ocm/vcm, which holds because vcm and ocm enter the same pair. A copy of the
cell with a series source at the XC1 gate gave 28.1 degrees against 27.3 degrees
from this method on an earlier compensation, and 36.2 against 36.7 dB of DC gain.
The same deck then runs 1 mV of sense and prints the output common-mode ripple.

Results
-------

Figures of the runs above at each corner (``--corner`` typ_1p20V_27C,
slow_1p08V_0C and fast_1p32V_85C).

======================== ======= ======= ======= ===============
Figure                   typ     slow    fast    Target
======================== ======= ======= ======= ===============
vctrl_63 (V)             0.358   0.490   none    inside range
vctrl_200 (V)            0.534   0.570   0.402   inside range
gain_range_db            31.3    31.1    31.1    26
thd_pct                  10.2    14.6    13.8    1
cm_err_mv                -3.7    -7.7    -1.4    near 0
lag_63_ns                -1.0    -5.4    0.8     -2
lag_200_ns               -6.4    -9.1    -1.1    -2
idd_ua                   151     141     159     about 150
phase_margin_deg         69.0    79.9    65.6    60
cm_ripple_mv (1 mV in)   0.002   0.017   0.001   quiet
======================== ======= ======= ======= ===============

Met: the common-mode loop is quiet with margin at every corner, the gain range
is over 26 dB, vctrl lies inside the range at typical and slow, and the current
is near budget. Not met: THD, vctrl_63 at fast (A reaches 102 mV at the highest
gain), and the lag, which moves with the gain setting.

Design failures
---------------

Common-mode loop oscillation (first cut)
    The loop had two high-impedance nodes, csk and the outputs, and its
    compensation capacitor went from csk to VSS, so it held two integrators.
    The CMFB now drives PMOS injection devices from pcm, whose level leaves the
    pair in saturation, and the capacitor goes from pcm to the centre tap as a
    Miller capacitor. With 0.49 pF and a 10 kohm degenerated pair the margin was
    28 degrees at 12 MHz. Halving the pair current, 20 kohm degeneration and
    0.94 pF gave 69 degrees at 3.1 MHz.

Loop railed by the injection device
    A w=2u l=4u diode needed 0.81 V of Vsg at 5 uA, so the injection devices ran
    out of range and the output common mode sat 14 mV low. The diode and the
    injection devices are now w/l near 1 and 2.

Sink current off by the L of the mirror
    Output sinks at l=2u against the l=1u nb reference carried the wrong current
    and pushed the outputs to 1.0 V and then 0.52 V. Keep the reference L on
    every mirror from nb or pb.

Lag from rsil capacitance
    The first resistor-loaded version lagged 12 ns. The kit's rsil carries about
    7 aF per ohm at w=0.5u to its body, so a 60 kohm sense resistor alone added
    about 400 fF. The load and sense resistors were cut and merged into the
    centre-tapped output load. About 10 ns of lag is left, and the attenuator
    capacitors (1.63 pF) cancel it at typical for the 63 mV input.

Lag moves with the gain (open)
    The shunt changes the impedance of d1n/d1p, so that node's lag falls from
    about 5 ns to 2 ns as the shunt turns on. The spread between 63 and 200 mV
    is 5.4 ns at typical, above the whole 2.2 ns window budget. A variable
    element that does not set a node impedance (source degeneration) avoids it,
    but triode degeneration carries the whole stage input (about 230 mV at
    200 mV of sense) and is then far from linear.

Output stage headroom (open)
    THD is third harmonic from XM2P/XM2N entering triode at the output peak.
    Between VDD and vcm + A only 3*VDD/8 is left (0.405 V at slow) for the tail
    and the pair, which need 0.23 V and 0.20 V at their present sizes. A
    low-Vov bias for the tail or a stage with one device between the rail and
    the output is needed.

ngspice vectors lost between runs
    A vector first made with let after a tran lives in that run's plot and
    disappears at the next tran. The vga bench declares every scalar before its
    first run.
