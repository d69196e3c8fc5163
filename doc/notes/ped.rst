Phase-error detector and loop filter (tm_ped)
=============================================

Design
------

tm_ped compares the sensed tank voltage with the half-bridge drive and turns the phase error into
the threshold voltage vsum. Two identical continuous-time slicers square SENSE and DRIVE. Each slicer
is an NMOS pair (L = 1 um at mid-rail) with a mirror load, a PMOS common-source stage and an
inverter, at 40 uA a stage. A static XNOR follows, with a strong inverter (xo) whose pull-up and
pull-down are sized to the same on-resistance, so the average of xo is linear in the phase. At lock
the sense lags the drive by 90 degrees and the xo average equals vcm. More lag lowers the average and
vsum falls.

The sense crosses zero at 0.5 to 1.6 mV/ns and sees the whole linear delay of its slicer, while the
drive switches the pair of its slicer fully. A 0.1 pF cmim (XDC) on da2, the first-stage output of
the drive slicer, makes that node slew at the 20 uA tail, so the drive edge is delayed by the
transistors and the bias current that set the sense delay, and by no resistor. The two slicers are
otherwise identical, and the drive pins go straight to the drive pair.

xo feeds two rsil/cmim branches, one for each path of the PI loop filter:

* the integral path, 40 kohm and 10 pF twice (poles near 0.95 and 6.5 Mrad/s), into the OTA;
* the proportional path, four sections of 10, 20, 40 and 80 kohm with 15, 7.5, 3.7 and 2 pF, into
  the gate of a second transconductor gm2.

The integrator is a folded-cascode OTA into 36 pF. Its NMOS input pair (w = 20 um, L = 8 um) runs
in weak inversion at a tail of about 0.35 uA, which sets gm/C near 138e3 rad/s. The PMOS sources
carry the same current as the tail from an identical NMOS device, so the fold nodes track the tail
at every corner. The mirror at the bottom is long (L = 20 um) for a low gm/I, which keeps its share
of the offset small.

A 5-transistor follower (40 uA) copies V_OEA to vb. gm2 is an NMOS pair at 2 × 5 uA whose sources
are joined through 80 kohm, with a PMOS mirror load. Its output current flows through R_s = 66.3 kohm
from vb into vsum, so vsum = V_OEA + gm2·R_s·(pf3 − vcm).
gm2 is 1/(1/gm + 40 kohm), so the proportional gain gm2·R_s (1.04 to 1.08) moves little with
the corner. The PI zero sits at gm2·R_s·C/gm1, set on the tank pole (7.8 us) with R_s.
The loop gain is L(s) = K·(1 + sτ_z)/(s·(1 + sτ)), with K = K_D·(gm1/C)·K_C·K_T near 290 krad/s
and τ_z = τ. doc/notes/loop.rst lists each factor as measured. A 2 pF capacitor on vsum, with R_s
and the V_TH load, is the last ripple pole. The offsets of gm2 and of the follower only shift V_OEA,
since the integrator holds the detector average on vcm.

Two comparators clamp V_OEA to vcm .. vhi, each through an inverter and a switch, so no clamp device
touches V_OEA and the ladder taps see only gates. Above vhi the switch drains the fold current on
f2. Below vcm it grounds the mirror gate om, as the freeze does, so XOI7 lifts V_OEA while the fold
keeps its current.

Freeze turns the PMOS cascodes off (pc to VDD), grounds the mirror gate and cuts the clamp bias. The
input pair and the sources keep running into the fold nodes, so the OTA restarts within the cascode
bias settling. Freeze is asserted by TSTROBE high, by RSTN low, or by either drive-activity timer.
Each timer charges 0.5 pF with about 0.15 uA and is reset by one drive level, so it trips after
about 1.3 to 1.6 us without a drive edge. RSTN low also connects V_OEA to t31 (mid-range) through a
long-L transmission gate.

Ports
-----

========== ========= =====================================================================
Pin        Direction Use
========== ========= =====================================================================
nb, pb     input     NMOS and PMOS bias references (10 uA units)
vcm        input     integrator reference and low clamp (ladder tap, gates only)
vhi        input     high clamp (ladder tap, gate only)
t31        input     V_OEA preset level (ladder tap, conducts only while RSTN is low)
SENSE_P/N  input     sense, pseudo-differential
DRIVE_P/N  input     drive, pseudo-differential, into the drive slicer
RSTN       input     presets V_OEA and freezes the OTA while low
TSTROBE    input     freezes the OTA while high
vsum       output    V_OEA plus the proportional path, into tm_tdac
sq_s       output    sense slicer square for tm_peak
XORQ, DRVQ output    XOR and drive slicer copies for the test controller
========== ========= =====================================================================

Benches
-------

You run the benches from the project root, for example::

    signoff sim signoff/tonus_match.toml ped_block --corner typ_1p20V_27C
    signoff sim signoff/tonus_match.toml ped --corner slow_1p08V_0C --at vsense=0.063 --samples 4
    signoff sim signoff/tonus_match.toml stability --corner fast_1p32V_85C

Without ``--samples`` the ped bench runs the 30 mismatch samples of the row at both amplitudes, 60
runs of about 33 CPU seconds each, so pass ``--samples`` and ``-j 2`` while you work.

ped_block is a set of short transients. It prints the xo average at lags of 60, 90 and 120 degrees
(detector gain and detector offset), the slicer delays at 63 and 200 mV, the hysteresis from a slow
5 mV sine, gm/C from the V_OEA rates at 88 and 92 degrees, the proportional gain
(vsum − vb against pf3) and the follower gain from the same two runs, the zero time constant
prop_gain/(gm/C), the V_TH ripple, the clamp overshoot from full-scale detector outputs, the V_OEA
rate after a drive stop and after TSTROBE rises, and the supply current of tm_ped alone. The filters
start at mid-rail through ``.ic`` to keep each run to a few us. The leakage figures divide the V_OEA
rate by the integrating capacitor (parameter cint), so keep cint equal to XCI.

ped is the servo of the ped_offset row. For the first 5 us the lag is fixed at 90 degrees while the
prefilter and the OTA leave their start-up transient. Then a behavioural source in the bench shifts
the sense phase by kphi = 5 rad/V times the change of V_OEA, and the tm_ped integrator drives the lag
to its null. The bench averages the lag over two XOR periods and prints offset_deg = null lag − 90
and drift_deg, the change against the previous two periods (below 0.01 degree in every run so far).
SENSE is driven as in the loop bench. vsum is loaded with the tm_tdac loop path and the 2 pF V_TH
capacitor, not the whole tree, to keep a sample near 33 CPU seconds.

The stability bench holds two loops of tm_ped, each on its own copy of the bias. It breaks the
V_OEA follower loop at XRBF, a 23 ohm link between the follower output and the gate of its feedback
device, with RSTN low so that the preset keeps V_OEA at t31 in the operating point. It closes the
phase loop through a bench model of the detector and the tank and breaks it at xo:

============================ ===========================================================
Element                      Model
============================ ===========================================================
xo                           vcm − K_D·phi, K_D = VDD/pi, a bench source that overrides
                             the XOR driver
phi                          K_C·K_T·(vsum − vth0)/(1 + s·7.8 us), delayed by 0.4 us
K_C·K_T                      (4/pi)·0.955·C_S/(VDD/8) times 2.54 rad/nF (5.35 rad/V)
vth0                         vcm + 0.35·VDD/8, mid-range of V_TH
timers h1, h2                held at 0 V, as a running drive holds them
============================ ===========================================================

The 0.4 us delay stands for the averaging of the XOR and the update of the window twice a
carrier period. The bench prints phase_margin_deg and the crossover ped_k_krad at this gain, then
raises the gain 1.6 times behind the delay (the operating point stays put) and prints
phase_margin_1p6k_deg and ped_1p6k_krad. Only phase_margin_deg enters the stability row.

Results
-------

Block figures on the schematic, ped_block at each corner (nominal models), from ``signoff sim
signoff/tonus_match.toml ped_block --schematic --corner CORNER --out build/blk_CORNER`` on the cell
with XDC:

========================================= ========= ========= ========= ==============
Figure                                    typ       slow      fast      budget
========================================= ========= ========= ========= ==============
detector gain / (VDD/pi)                  0.999     0.998     0.999     1
detector offset at 90 deg, 200 mV (deg)   0.34      0.22      0.55
detector offset at 90 deg, 63 mV (deg)    0.16      −0.09     0.41
sense slicer delay 200 / 63 mV (ns)       2.12/2.52 2.47/3.09 2.17/2.52
drive slicer delay, with XDC (ns)         3.34      3.95      3.21
delay mismatch at 200 mV (ns)             −1.22     −1.48     −1.04     ≤ 0.25
delay mismatch at 63 mV (ns)              −0.81     −0.87     −0.69     ≤ 0.6
hysteresis (mV)                           0.052     0.036     0.053     ≤ 0.5
gm/C (1/s)                                137.7e3   143.0e3   121.2e3   138e3
proportional gain gm2·R_s                 1.064     1.078     1.043     1.07
follower gain                             0.936     0.932     0.935     1
OTA systematic offset (mV)                1.50      0.91      2.29
clamp overshoot above vhi (mV)            11.4      7.3       16.0
clamp undershoot below vcm (mV)           −9.2      −6.3      −11.7
hold trips after the last edge (us)       1.42      1.55      1.30      2
V_OEA leakage in hold (nA)                −0.01     0.03      −0.77     ≤ 1 at fast
V_OEA leakage in freeze (nA)              −0.02     0.02      −0.70     ≤ 1 at fast
V_TH ripple, peak to peak (mV)            6.8       4.2       9.7       ≤ 2
tm_ped supply current (uA)                194       167       216       420
========================================= ========= ========= ========= ==============

The same bench on the cell with the drive-pin RC that XDC replaced gave a drive delay of 3.03,
3.38 and 2.91 ns and a delay mismatch of −0.90, −0.92 and −0.75 ns at 200 mV and −0.51, −0.29 and
−0.39 ns at 63 mV (typ, slow, fast). Each delay is the mean of the rising and the falling edge
of one slicer, timed from its own input; the detector offsets and the ped rows read the XOR
average, which these delays do not predict to better than a few tenths of a degree (at slow, 63 mV
the RC cell had −0.29 ns and −0.26 degree, the XDC cell −0.87 ns and −0.09 degree), so the
delay budget is kept as a listed miss and the ped rows decide the size of XDC.

Before the proportional transconductor, the same bench gave a V_TH ripple of 9.4, 6.8 and 11.9 mV
and a supply current of 168, 143 and 188 uA. About 22 uA of the increase is the XOR driver charging
the 10 kohm input of the proportional prefilter, and 10 uA is gm2.

The OTA systematic offset is derived from the two gm/C runs and includes prefilter settling, so
read it as an estimate. The ped servo reads the offset of the whole chain directly.

Phase offset, ped bench:

======================== ================================ ============================
Case                     Run                              offset_deg
======================== ================================ ============================
typ, 63 mV, nominal      scratch copy of the deck         −0.20
typ, 200 mV, nominal     scratch copy of the deck         0.08
slow, 63 mV, nominal     scratch copy of the deck         −0.59
slow, 200 mV, nominal    scratch copy of the deck         −0.06
slow, 63 mV, 30 samples  ``--at vsense=0.063``            mean −0.62, sigma 0.165,
                                                          mean ± 3 sigma −1.12 .. −0.13
slow, 200 mV, 4 samples  ``--at vsense=0.2 --samples 4``  sigma 0.14,
                                                          mean ± 3 sigma −0.47 .. 0.37
======================== ================================ ============================

The nominal cases were run from a copy of the deck with the nominal model sections, because
signoff takes no single sample.

The rows above are from the cell before the proportional transconductor. With the present cell,
two mismatch samples at each corner (``signoff sim signoff/tonus_match.toml ped --corner CORNER
--samples 2 -j 1 --out build/ped_gain/ped_CORNER``) give:

========== ========================= =========================
Corner     offset_deg, 63 mV         offset_deg, 200 mV
========== ========================= =========================
slow       −0.90, −0.69              −0.37, −0.15
typ        −0.47, −0.25              −0.17, 0.06
fast       −0.26, −0.07              0.03, 0.22
========== ========================= =========================

At slow and 63 mV the offset sits about 0.2 degree lower than before, as the ped_block detector
offset does (−0.60 against −0.44 degree). The 10 kohm input of the proportional prefilter draws
more current through the XOR driver, so the mismatch of its pull-up and pull-down resistance
weighs more. With the old sigma of 0.165 degree, mean − 3 sigma would be near −1.3 degrees
against −2. The 30-sample row was not rerun.

Follower loop, from a bench copy of its five transistors: DC loop gain 23.4, 24.1 and 22.3 dB,
unity gain near 200 MHz, phase margin 93.5, 92.7 and 94.7 degrees at typ, slow and fast. The same
loop in the cell itself, broken at XRBF (``signoff sim ... stability``), gave 93.1, 92.4 and 94.3
degrees against the old 160 kohm sum load, and gives 84.7, 84.3 and 85.7 degrees with R_s into the
gm2 output (build/ped_gain/stab4_CORNER).

Open items
----------

* The delay mismatch of ped_block misses its budgets at 200 and 63 mV (results above). XDC is a
  fixed slew delay, while the sense delay grows by 0.35 to 0.62 ns from 200 to 63 mV. A faster
  slicer (resistively loaded low-gain stages) is the real fix.
* The V_TH ripple is 4.2 to 9.6 mV peak to peak against 2 mV, and the phase margin at 1.6 K is
  46.6 to 55.1 degrees against 60. With RC poles alone both cannot be met at K = 2/τ. The
  proportional gain is twice the old weight of 0.5, so the branch needs twice the attenuation at
  2.5 MHz, while its phase at a crossover near 450 krad/s must stay under about 20 degrees. A
  model of equal real poles gives at best about 0.014 of attenuation at that phase, against the
  0.0025 the old ripple needs. The ripple was held and the margin at 1.6 K given up. A filter whose
  null does not move with the rsil and cmim corners (a ping-pong sample and hold clocked by the
  drive slicer, which nulls 2.5 MHz and its harmonics) would remove most of that ripple for about
  0.2 us of delay.
* The follower gain is 0.935 at slow, so the integral gain is 6.5% under gm/C and the zero lies at
  8.1 us instead of 7.8 us. With K_C as measured (doc/notes/loop.rst) the integral gain
  K_D·a·(gm1/C)·K_C·K_T is about 250, 260 and 220 krad/s at typ, slow and fast, while the crossover
  stays at 281 to 291 krad/s. An integrating capacitor of 31 pF with R_s raised by the same ratio
  would bring fast to 250 krad/s and keep the zero on the pole. It was not run.
* The clamps overshoot by 7 to 16 mV, the comparator offset and its inverter threshold.
* The upper clamp drains f2 with twice the tail current, as the lower clamp did before it was
  changed (design failures), and may latch the same way when pf2 is under vcm. That case has not
  been run.
* The hold trips after 1.3 to 1.6 us instead of 2 us.
* The leakage at fast, 85 C is 0.7 to 0.8 nA, inside 1 nA. Between two versions of the follower
  it scaled with the gate area of the follower input XBU1 (20 um2), so that gate leakage is the
  likely path. A smaller input device cuts it at the cost of follower gain.
* The cell holds about 87 pF of cmim (integral prefilter 20, integrator 36, proportional path 30,
  timers and drive delay 1), against about 70 pF for the whole IP in the area budget.
* After a large step the OTA recovers through its 0.15 pF mirror gate at about 0.17 uA, so a
  release from freeze or saturation moves V_OEA by about a millivolt.

Design failures
---------------

Each item gives the cause and the fix that is now in the cell or bench.

Null moved with the passives corner
    Cause: the drive was delayed by a 2 kohm rsil, 1 pF cmim section on each drive pin, sized to
    the sense slicer's linear delay at the slow corner, where rsil and MIM are at their worst case.
    With slow transistors and both at their best case (row ped_offset_rc_bcs of
    signoff/ped_passives.toml) the RC lost about 38% while the slow sense slicer did not speed up,
    and the nominal null at 63 mV fell from −1.30 to −1.70 degrees on the extracted cell; 30 samples
    gave mean − 3 sigma −2.22 degrees (clean-clone ``.ci/run`` of d562901). Tried first, not kept:
    a resistive divider on the drive slicer's input (sigma up to 1.05 degree, the slicer's offset
    then sets the drive delay); a faster sense slicer, as a self-biased inverter or as two- and
    three-stage preamplifiers (under 1 ns gained at slow); and three loaded inverters in place of
    the RC, which met both ped rows but stopped the fast loop run at xt −308.2 on a time step too
    small and took about 1.6 times the analysis time of the loop.

    Fix: XDC on da2 in place of the RC (Design above), which leaves only the MIM corner (±10% of
    0.1 pF) of the passives in the drive delay and adds no fast edge to the loop. On the extracted
    cell, with nominal models (``signoff
    sim CONFIG ped --corner CORNER --at vsense=0.063,0.2 --samples 0``), the null at 63 and 200 mV
    is −0.48 and −0.04 degree at typical (−0.66 and −0.13 with the RC), −0.22 and +0.13 at fast
    (−0.38 and +0.06), −0.89 and −0.10 at slow (−1.30 and −0.39), and −1.10 and −0.31 at slow with
    best-case passives (−1.70 and −0.79). With 30 mismatch samples (``--samples 30``) ped_offset
    reads −1.41 to +0.38 degrees and ped_offset_rc_bcs −1.65 to +0.19 (sigma 0.16 to 0.17). Four
    samples with ff, 1.32 V, 85 C and worst-case rsil and MIM (a scratch copy of
    signoff/ped_passives.toml with that corner, not run in CI) gave means −0.26 and +0.11 degree at
    63 and 200 mV, sigma 0.09. A 0.15 pF XDC (10 um square), tried with XDC over the drive slicer,
    moved every null up by 0.34 to 0.55 degree; 0.1 pF keeps the typical null within 0.2 degree of
    the RC's. With this cell the loop bench's charge tolerance of 2e-13 C stopped the typical
    loop run at xt −267.8 (doc/runtime.rst, attempt 5); with the default tolerance all nine loop
    runs and both restart benches ran through and locked.

Latch of the lower clamp
    Cause: the clamp switch XCL8 drained twice the tail current from f1 while V_OEA was under vcm.
    With the input pair steered towards f1 (pf2 above vcm), f1 collapsed, XOI1 ran in triode and,
    through ot, XOI2 drained f2 as well, so the cascode XOI7 and the mirror XOI9 were both off and
    nothing drove V_OEA up again. The stability bench on the extracted tm_ped settled there (V_OEA
    0.067 V, f1 and f2 at 0.12 V) at every corner, and it would explain the crossing where V_OEA sat
    on its lower clamp with a 10 degree error. Fix: XCL8 pulls the mirror gate om to VSS, as the
    freeze does, and its current sink XCL9 is gone. XOI9 then stops while XOI6 holds f1 near pc plus
    its Vsg, so the fold keeps its current and XOI7 lifts V_OEA. With the extracted netlist the
    stability bench found lock at every corner: phase margins 66.3, 63.1 and 65.3 degrees at K and
    50.3, 46.0 and 54.6 at 1.6 K (typical, slow, fast; ``signoff sim signoff/tonus_match.toml
    stability --corner CORNER --out build/stab_CORNER`` in a worktree of e335b69 with the change).

Clamp switches conducted in normal operation
    The 5-transistor comparator output cannot fall below its tail node, about 0.43 V, so the clamp
    switch drained 0.33 uA from the fold node at all times. An inverter with a weak NMOS now sits
    between each comparator and its switch. Seen in the operating point of
    ``signoff sim signoff/tonus_match.toml ped_block --corner typ_1p20V_27C``.

V_OEA bled 1.3 nA in hold at typical
    The frozen mirror gate floated and discharged through its own diode, and the output device
    copied that current from V_OEA. XFZ4 now grounds the mirror gate during freeze.

The OTA did not integrate at the fast corner
    The fold current came from an NMOS of a different length than the tail, and at fast, 85 C it
    fell below half the tail current. The fold nodes collapsed and V_OEA stood still (run rate
    0 mV/us in ped_block at fast_1p32V_85C). The source diode is now fed by a device equal to the
    tail.

The OTA took microseconds to restart after a freeze
    Two freeze schemes failed. Lifting the PMOS source gate to VDD left 5 pF of gate to recover at
    0.35 uA. Opening the sources at their top let the fold nodes discharge, and they recharged at
    0.17 uA. In both cases V_OEA did not move for the first 2 us after RSTN. Freeze now only turns
    the cascodes off, so the fold nodes stay at their level.

Hold leakage from short switches
    Source switches of L = 0.13 um leaked about 0.8 nA into V_OEA at typical. They were removed with
    the scheme above.

Follower gain of 7
    A 10 uA follower against the 160 kohm sum load compressed the vsum range by 12%. The follower
    now runs at 40 uA with a wide pair (loop gain about 15).

Phase offset of −1.7 to −1.9 degrees at slow, 63 mV
    The sense slicer meets its full linear delay, 2.7 ns more than the overdriven drive slicer at
    slow. Doubling the slicer current gained only 0.3 ns. The drive-pin RC brought the slow, 63 mV
    mean to −0.6 degree.

OTA offset sigma about 0.35 degree
    With w = 10 um and L = 5 um PMOS sources in weak inversion, the sources referred as much offset
    to the input as the pair did. The pair (w = 20 um, L = 8 um) and the sources (w = 20 um,
    L = 10 um) were enlarged, and sigma fell to 0.165 degree in 30 samples.

Servo drift of 0.16 degree at 12 us
    With the loop closed from the start, the prefilter start-up transient and the release kick
    from the RSTN freeze carried the lag away and it ringed back for over 10 us. The loop now closes
    at 5 us from a sample of V_OEA with kphi = 5, and drift_deg is below 0.01 degree at 18 us.

Integrator gm lost to a shared prefilter
    A first version fed both paths from one faster prefilter (20 kohm with 10 pF, then 20 kohm with
    5 pF). The ripple at the OTA input grew to about 190 mV peak to peak, far beyond the linear range
    of the weak-inversion pair, and gm/C fell from 138e3 to 78e3 (``ped_block`` at typical,
    build/ped_gain/blk_typ_1). Each path now has its own prefilter.

Proportional gain moved with the corner
    An undegenerated weak-inversion pair as gm2 gave a gain of 1.03 at typical and 1.23 at slow
    (build/ped_gain/blk_typ_2 and blk_slow_1p08V_0C), because gm follows 1/UT and R_s follows the
    rsil corner. At slow the crossover rose to 341 krad/s and the phase margin fell to 58.8
    degrees (stability, build/ped_gain/stab_slow_1p08V_0C). The pair is now degenerated by
    80 kohm, and the gain is 1.04 to 1.08 at all three corners.

Block bench figures lost between runs
    ngspice keeps a vector in the plot of its own run, so a figure computed from two runs failed.
    The bench carries such values in ``set`` variables.
