VGA (tm_vga)
============

Design
------

The sense pins reach the input stage through rsil 2:1 attenuators whose bottoms
go to VSS, so the input gates sit at VDD/4 and follow the supply. A 1.94 pF
capacitor across each top resistor gives the window lead. The input stage is a
PMOS pair (w=40u, wells on VDD) with separate 40 uA tails and a 4 kohm rsil
link between its sources. It turns the pseudo-differential sense signal into a
balanced one on d1n/d1p.

The first stage is loaded by a replica: two 5.5 kohm rsil resistors from d1n and
d1p to a shared diode-connected NMOS (rx) that carries the 80 uA of the stage at
the current density of the output pair. The d1 common mode is therefore the
output pair's Vgs plus 0.22 V, and the output pair's sources sit near 0.22 V at
every corner. The pair's tails are 5.5 kohm rsil resistors to VSS, so its
current is the replica level over an equal resistor (40 uA per side) and tracks
the first stage. A 1.6 kohm link degenerates the pair. At the output trough
(vcm - A, 0.405 V at slow) the pair keeps about 0.18 V of Vds.

Gain is set by an NMOS triode shunt (XMV, w=8u) across d1n/d1p. Its gate (vg)
comes from a PMOS follower (XQ1, well on its source) with a 40 kohm pull-up to
VDD, so vg is vctrl plus about 0.35 V at the bottom of the range and reaches VDD
when vctrl nears the top. A gate on vctrl itself cannot turn the shunt fully on
at 1.08 V, because d1 sits near 0.6 V. Raising vctrl turns the shunt on and
lowers the gain, which is the sense of the first pass, so the error amplifier
keeps its sign. The follower draws at most about 20 uA, at the lowest vctrl.

The output loads are a 20 uA PMOS mirror from pb and a 20 uA injection device
from the common-mode loop on each side, with two 60 kohm load resistors whose
centre tap (ocm) senses the output common mode. The loop compares ocm with vcm
in a degenerated NMOS pair and drives the injection devices from pcm. It is
compensated by a 0.94 pF Miller capacitor from pcm to ocm, with the tap
resistance as the nulling resistor. vcm only reaches a gate, so no DC current
is drawn from the ladder tap.

Because the shunt changes the d1 impedance, the d1 lag still falls as the gain
falls, by 0.7 to 0.9 ns over the sense range. Keep the d1 resistors and the
capacitance on d1 small when you resize the stage.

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
vctrl    input     gain control, gate load only, higher vctrl gives less gain
agc_p/n  output    balanced output around vcm, A = VDD/8 per side
======== ========= ===========================================================

Testbenches
-----------

You run the open-loop testbench with::

    signoff sim signoff/tonus_match.toml vga --corner typ_1p20V_27C

It bisects a DC vctrl (through 10 kohm) for A = VDD/8 at 63 and 200 mV of
sense, then takes THD (agc_p alone, 2nd to 9th harmonic over two periods), the
output common-mode error, the lag of the agc_p-agc_n zero crossings behind
SENSE_P-vmid (negative is a lead) and the cell's own supply current. The outputs
carry tm_pwm with V_TH at vcm + 0.5*A and 40 fF of wire each. A vctrl of -1
means that A is not reached inside the range. A run takes about 2 minutes.

The common-mode loop gain is taken by the stability bench (``signoff sim
signoff/tonus_match.toml stability --corner CORNER``, loop vga_cm). It drives the
vcm port through an AC source and takes T = H/(1-H) with H = ocm/vcm, which holds
because vcm and ocm enter the same pair. On an earlier compensation, a copy of the
cell with a series source at the XC1 gate gave 28.1 degrees against 27.3 degrees
from this method. The quiet common mode is checked with::

    signoff sim signoff/tonus_match.toml vga_cm --corner typ_1p20V_27C

which runs 1 mV of sense at the highest gain into tm_pwm and prints the output
common-mode ripple.

Results
-------

Figures on the schematic of the vga, stability and vga_cm runs at each corner (``--corner``
typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_85C), with the tm_bias that
decouples IBIAS and pb. The vga rows were repeated on the same cell in the run
folders build/agc_helper/vga0_typ, vga0_slow and vga0_fast, which gave the same
figures.

======================== ======= ======= ======= ===============
Figure                   typ     slow    fast    Target
======================== ======= ======= ======= ===============
vctrl_63 (V)             0.383   0.501   0.249   inside range
vctrl_200 (V)            0.562   0.745   0.476   inside range
gain_range_db            20.8    13.4    22.8    26
thd_pct                  0.96    2.48    0.88    1
thd_diff_pct             0.90    2.36    0.80
thd_63_pct               0.68    1.01    0.64
cm_err_mv                0.26    0.71    0.18    near 0
lag_63_ns                -3.56   -5.57   -1.67   -3.8 at typ
lag_200_ns               -4.31   -6.25   -2.55   -3.8 at typ
lag_spread_ns            0.76    0.68    0.88    below 1
idd_ua                   169     145     190     150 to 200
phase_margin_deg         66.8    68.0    65.3    60
fc_mhz                   3.91    3.42    4.17
cm_ripple_mv (1 mV in)   0.006   0.018   0.0035  quiet
======================== ======= ======= ======= ===============

Met: THD at typical and fast, A reached inside the vctrl range at both sense
levels at every corner, the lag spread, the common-mode loop and the current.
Not met: THD at slow (2.48%) and the gain range (13.4 dB at slow against 31 dB
in the first pass). The range margins are thin. At fast, 63 mV gives 184 mV at
the lowest vctrl against 165 mV needed, and at slow 200 mV gives 131 mV at the
highest vctrl against 135 mV needed (scratch run before the tm_bias change).

The lead is steep in the attenuator capacitors, because they nearly cancel the pole of the
attenuator. With XCLP and XCLN at 37.4 um square (2.09 pF) in place of 36 um, the vga bench gave a
lag of -4.84 and -5.59 ns at 63 and 200 mV at typical, -6.97 and -7.65 ns at slow and -2.87 and
-3.74 ns at fast, so 1.2 to 1.4 ns more lead at every corner, while THD did not move (runs
build/vga374_CORNER of a scratch worktree). At 41 um the lead grew by 4.6 ns at typical
(build/vga41_typ). In the loop the window opens 0.84 degree (1.9 ns) late at typical on the
extracted tm_ped and 1.23 degree (2.7 ns) late at fast on the schematic, but only 0.10 degree early
at slow, which more lead would push further. The change therefore waits for loop runs at every
corner and both ends of the spread.

Design failures
---------------

Output stage headroom (first pass, THD 10.2, 14.6 and 13.8%)
    The first pass drove a PMOS output pair from the first stage's 0.25 V
    common mode. With its sources near 0.72 V at slow, the pair entered triode
    at the output peak vcm + A = 0.675 V, and THD was 8% even at 63 mV. The
    output pair is now NMOS, with its sources held near 0.22 V by the replica
    load, so the trough keeps about 0.18 V of Vds.

Shunt in weak inversion
    With d1 near 0.57 V and its gate on vctrl, the shunt reached only 0.36 V
    of Vgs at slow. In weak inversion its current goes as sinh of the d1
    swing and moves with the d1 common mode, which gave 9% at slow. The
    follower now lifts the gate to VDD. Slow is still limited by this: d1 moves
    by an estimated 1 mV in common mode at the signal frequency, because the
    first-stage tails see the source swing of the pseudo-differential drive,
    and the shunt turns it into second harmonic (3% at d1 on a scratch run
    with the earlier tm_bias). A lower d1 level or stiffer
    first-stage tails are the next steps.

Input pair wells on the sources
    Tying the pair wells to the sources lowered the sources by 50 mV but raised
    the second harmonic of a 100 mV input from 0.10 to 0.35% in a DC sweep
    with ideal tails. The wells stay on VDD.

First-stage pair out of Vsd
    A wide pair with its wells on the sources put the sources within 0.2 V of
    a 0.57 V d1 level, and the second harmonic rose to 6% at 100 mV. The d1
    level and the pair sizes above leave about 0.3 V.

Replica current from a difference of mirrors
    A 10 uA nb sink beside each 20 uA pb tail left 10 uA in the replica, but
    the two mirrors differ by about 9% at slow, so the replica level fell 18%.
    The replica now carries the whole tail current.

Not enough gain from the output pair
    The NMOS pair at l=1u has an intrinsic gain near 27 (gds 24 uS at 40 uA),
    so with 30 kohm loads the stage gave 7 and the top gain missed at fast. An
    L of 2 um only cut gds by a third. The loads are now 60 kohm and the
    first-stage current was doubled, which also shortened the d1 time constant.

Current-sink tails on the output pair
    With nb sinks as output-pair tails, agc_p gave 1.93% at typical with the
    comparators attached, against 1.25% with resistor tails (both with the
    earlier tm_bias). The comparators kick 15 to 20 mV onto agc_p at each V_TH
    crossing, and without them agc_p gave 0.72%. The resistor tails and the
    IBIAS and pb decoupling since added to tm_bias bring it below 1% at
    typical.

Common-mode loop oscillation (first pass)
    The loop had two high-impedance nodes, csk and the outputs, and its
    compensation capacitor went from csk to VSS, so it held two integrators.
    The CMFB drives PMOS injection devices from pcm, and the capacitor goes
    from pcm to the centre tap as a Miller capacitor.

Sink current off by the L of the mirror (first pass)
    Output sinks at l=2u against the l=1u nb reference carried the wrong current.
    Keep the reference L on every mirror from nb or pb.

Lag from rsil capacitance (first pass)
    The kit's rsil carries about 7 aF per ohm at w=0.5u to its body, so a 60
    kohm resistor adds about 400 fF. The d1 resistors are kept at 5.5 kohm for
    this reason. The 60 kohm output loads give about 10 ns of fixed lag, which
    the attenuator capacitors cancel.

ngspice vectors lost between runs
    A vector first made with let after a tran lives in that run's plot and
    disappears at the next tran. The vga testbench declares every scalar before
    its first run.

Gain law flat at both ends of the vctrl range
    An AC sweep of vctrl at 1.25 MHz shows the law at slow flattening above 0.7 V, where vg
    reaches VDD. The top of the law there is 2.7 dB against the 2.6 dB that 200 mV needs, so the
    AGC locks where the slope is near zero and crawls after a step. At fast the 63 mV lock sits
    1.2 dB under the top gain, where the shunt is in weak inversion and the slope is about
    15 dB/V. A 16 um shunt gave 18.7 dB of range at slow (vga bench). The THD at 200 mV then
    rose to 3.8%, because the shunt runs at a lower Vov at the 200 mV lock. That change was
    reverted.

Second harmonic from the first-stage tails at slow
    At 1.08 V the source of XM1P reaches 0.91 V at the 200 mV peak, so its tail has about
    0.17 V and sits at the edge of triode. The tails then move the d1 common mode by 7 mV at the
    signal frequency, and the shunt mixes that into a 3.4% second harmonic (Fourier of d1 on a
    copy of the cell). Tails of 32u/2u did not help, because they have the same Vdsat. A 120 um
    input pair lowers the sources by 60 mV, cuts the d1 ripple to 3.3 mV and the second
    harmonic to 0.8%, and adds 2 dB of top gain. A replica diode three times wider gave 4.0%
    THD, no better. The 120 um pair with the 16 um shunt made the closed AGC run away after the
    first step (agc bench at typical, amplitude +27%, vctrl swinging 170 mV a period), so it is
    not in the cell. Find that cause before you take the wider pair again.

Wider shunt against THD
    An AC sweep of vctrl (the cell with tm_bias and tm_pwm, one AC point at 1.25 MHz a vctrl
    step) gives the slope G at each lock. With the 8 um shunt it is 0.78 to 1.04 V/V at typical
    and 0.43 to 1.0 at fast, but at slow the lowest small-signal gain is 0.685 against the 0.675
    that 200 mV needs. A 12 um shunt puts every lock from 63 to 200 mV on a slope of 0.46 to
    1.35 V/V at every corner, and the lag moves by less than 0.03 ns, because the d1 conductance
    at each lock is unchanged. THD at 200 mV then rose to 1.20% at typical and 3.35% at slow
    (vga bench on a copy of the cell, build/agc_helper/law/vga_sh12_typ and vga_sh12_slow), so
    the shunt stays at 8 um.

Lower d1 level from sinks on d1
    A 10 uA nb sink on each of d1n and d1p, with the replica diode and the output tails scaled
    to the 30 uA left in the load resistors, lowers d1 by 59 mV at slow and gives the shunt that
    much more gate drive. The law then reaches -6.5 dB at slow, and the agc bench at slow held
    every step down within -1.6 to +1.2%, with 2.9 us at 150 mV (old error amplifier, copy of
    the cells in build/agc_helper/agc_sk10_slow). The lag moved by at most 0.21 ns. THD at 200
    mV rose to 1.16% at typical and 3.0% at slow (build/agc_helper/law/vga_sk10_typ and
    vga_sk10_slow), although the shunt works at the same conductance. Sinks of 5 uA gave 1.03%
    at typical and left G at 0.38 V/V for 200 mV at slow. Find the source of the extra second
    harmonic on d1 before you take this change.

First-stage tails with a lower Vdsat
    Tails of 48u/1u from a 5 uA diode of their own (6u/1u) cut the slow THD with the 12 um shunt
    from 3.35 to 1.88%, and 96u/2u tails from a 12u/2u diode to 1.64%, with the lag within 0.2
    ns of today's (build/agc_helper/law/vga_tl12_slow and vga_tl12L2_slow). At typical they gave
    1.31 and 1.14% against 1.20%, because the d1 common-mode ripple at 1.25 MHz (2 to 2.5 mV, in
    phase with the differential signal) stays near its old value. The cell current at fast
    reached 206 uA. With the 5 uA sinks the 2 um tails gave 1.005% at typical and 3 um tails
    1.11%.
