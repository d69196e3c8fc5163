Loop bench run time
===================

The loop bench simulates the whole IP with its tank for 150 us, from the supply ramp through three
C_Error half-periods. Its budget is counted in Newton iterations, which ngspice prints with
``rusage all`` and which the machine's load does not move: 700,000 a run at typical, with a goal of
400,000. The bench runs with the signoff options alone and a decoupled mid reference (attempt 5),
and one typical run takes 871,833 Newton iterations with the cells of bea85cc, so the budget is
missed and listed in signoff/pending. The charge tolerance of 2e-13 C of attempt 4 took 27% fewer
iterations, but stopped runs whenever the circuit changed a little. No further work goes into
solver settings.

The CPU minutes stay recorded as they were measured, with the load beside them. The bench prints
ngspice's total analysis time with ``rusage time`` and the loop measurement reports it as
``cpu_min``. The same 665,386 iterations took 28.4 to 30.3 CPU minutes in the runs below, while an
hour or two earlier on the same machine almost the same deck (without the decoupling capacitor,
666,169 iterations) took 16.8, and the signoff options alone 24.4: the machine's speed moves this
figure as much as the deck does.

What the CPU time depends on
----------------------------

The time of a run is its Newton iterations times the cost of one iteration, and over 85% of an
iteration is the device load, which grows with the MOS count. Two things outside the circuit
move the figure:

- The load on the machine. Two runs of the same cells with the same 916,000 iterations took 1700
  CPU seconds (default solver, one device thread, a ``signoff sim`` of three runs) and 4012 (KLU,
  two device threads, eight runs side by side). CPU time here counts the waits of a shared core,
  so figures are compared only between runs made side by side.
- ngspice's own threads. Without ``set num_threads=1`` (which signoff puts in its spinit) ngspice
  evaluates the devices on two threads and reports the CPU time of both. The runs below made
  outside signoff carry that setting too, except where the table says so.

Newton iterations are the figure that does not depend on the machine, so the attempts below are
compared by them.

Every run below simulated tm_ped's schematic with its estimated wire loads. Since cd39ded the
benches simulate its reduced extraction (doc/notes/layout.rst). The typical loop run at xt =
−308.2 ohm on it took 1383 s of analysis, 23.1 CPU minutes, with four other runs beside it
(``signoff sim ... loop --corner typ_1p20V_27C --at xt=-308.2 --out build/loop_ext_typ``). Its deck
run outside signoff with ``rusage all`` in place of ``rusage time`` (build/loop_ext_iter) took
616,135 Newton iterations, inside the budget of 700,000 and 7% fewer than the schematic's 665,386.

Attempts
--------

Each attempt kept the circuit's function and was checked against the cycle-by-cycle phase error
of a reference run with ``python3 tools/phase_compare.py REFERENCE CANDIDATE --first 55e-6 --last
150e-6`` (117 carrier cycles of the C_Error window at typ_1p20V_27C, xt = -308.2 ohm). A setting
is allowed only within 0.1 degree.

1. Tolerance (first session of this issue, 376 MOS, reference reltol=1e-4 with gear):

   =========================== ============ ================== ===========
   Setting                     CPU minutes  Largest difference Verdict
   =========================== ============ ================== ===========
   default reltol, trap        8.0          0.454 degree       not equal
   reltol = 3e-4, trap         13.4         0.143 degree       not equal
   default reltol, gear        (stopped)    none               time step too small at 63 us
   reltol = 1e-4, trap         24.5         0.033 degree       equal
   =========================== ============ ================== ===========

2. Solver and step control (376 MOS, eight runs side by side with two device threads each,
   against the reference ``signoff sim ... loop`` run of the previous commit, 916,277 iterations
   with KLU):

   ====================================== =========== ================== ===========
   Setting added to reltol=1e-4, gear     Iterations  Largest difference Verdict
   ====================================== =========== ================== ===========
   KLU                                    916,277     0.0015 degree      equal
   KLU, trtol=20                          807,429     0.027 degree       equal
   KLU, reltol=2e-4                       823,913     0.015 degree       equal
   KLU, largest step 10 ns (from 4)       912,367     0.206 degree       not equal
   KLU, trtol=20, largest step 10 ns      797,068     0.235 degree       not equal
   KLU, smooth switch (aswitch) in bench  (stopped)   none               slower than KLU alone
   ====================================== =========== ================== ===========

   KLU costs 9% less a run than the default solver (520 against 574 CPU seconds over the first
   30 us, six runs side by side with two device threads each). The largest step changes the record that the measurement reads, so it
   stays at 4 ns.

3. Fewer devices and the two together (314 MOS after tm_tdac's tree became NMOS passes, against
   ``signoff sim signoff/tonus_match.toml loop --corner typ_1p20V_27C --at xt=-308.2`` on the same
   cells, reltol=1e-4 with gear and the default solver):

   ====================================== =========== ================== ===========
   Setting added to reltol=1e-4, gear     Iterations  Largest difference Verdict
   ====================================== =========== ================== ===========
   KLU, trtol=20                          808,370     0.026 degree       equal
   KLU, trtol=30                          757,938     0.073 degree       equal
   KLU, trtol=50                          620,503     0.147 degree       not equal
   KLU, trtol=20, reltol=2e-4             684,024     0.131 degree       not equal
   ====================================== =========== ================== ===========

   (trtol=20, 50 and reltol=2e-4 here ran with two device threads, trtol=30 with one.)

The loop bench ran with KLU and trtol=20 for one CI rehearsal (a clean clone of the commit that
set it, ``.ci/run``, eight runs side by side). Seven of the nine loop runs it reached gave locked = 1
at 16.7 to 19.1 CPU minutes, but two stopped with 'Timestep too small': typ_1p20V_27C at
xt = -267.8 ohm at 121.8 us (trouble with node ibias) and slow_1p08V_0C at xt = -346.5 ohm at 83.4 us
(trouble with the bench switch SAC). A setting that stops runs is not usable, so the loop and
restart benches went back to the signoff options alone (reltol=1e-4, gear, default solver). Which of
KLU and trtol=20 caused the stops has not been separated.

4. Charge tolerance (314 MOS). ngspice's local truncation error test holds each
   capacitor's charge to reltol times the larger of its charge and chgtol (default 1e-14 C). The
   device capacitances of the slicers, gates and switches hold a few femtocoulombs, so chgtol sets
   their tolerance and the step at every edge, while the tank, C_S, the filters and the integrator
   hold far more charge than chgtol and stay under reltol=1e-4. Each row below is one
   ``ngspice -b run.sp`` of the deck that ``signoff sim ... loop --corner typ_1p20V_27C --at
   xt=-308.2`` writes, with the setting added and ``rusage all``, against the same deck without it
   (916,721 iterations, 249,707 time points, identical to the reference of attempt 3):

   ====================================== =========== ================== =====================
   Setting added to reltol=1e-4, gear     Iterations  Largest difference Verdict
   ====================================== =========== ================== =====================
   chgtol=1e-13                           710,726     0.035 degree       equal
   chgtol=2e-13                           666,169     0.032 degree       equal
   chgtol=5e-13                           613,297     0.065 degree       equal, but stopped at slow
   chgtol=1e-12                           571,491     0.153 degree       not equal
   chgtol=1e-13, trtol=12                 649,590     0.054 degree       equal
   chgtol=2e-13, trtol=12                 603,847     0.090 degree       equal, 0.01 to spare
   chgtol=1e-13, largest step 5 ns        699,141     0.065 degree       equal
   chgtol=1e-13, abstol=1e-11             705,393     0.033 degree       equal, no gain
   chgtol=5e-13, itl4=6 or itl4=20        613,297     as chgtol=5e-13    no change
   chgtol=5e-13, vntol=1e-5               (stopped)   none               'timestep too small' at 38.6 us (node ibias)
   chgtol=2e-13, KLU                      (stopped)   none               'timestep too small' at 105.0 us (node vmid)
   chgtol=2e-13, smooth bench switch      (stopped)   none               'timestep too small' at 23.4 us (node ibias)
   ====================================== =========== ================== =====================

   The smooth bench switch was a B source whose conductance rises from 1 nS to 1 S over a logistic
   of 20 mV around VDD/2 of PWM. The looser charge tolerance takes fewer time points but more
   Newton iterations each: 3.7 a point in the reference, 4.9 at chgtol=2e-13 and 5.2 at 5e-13, so
   the gain levels off. Short decks of one block with a sine input (tm_pwm, tm_ped, the AGC) took
   3.4 to 3.6 iterations a point at the reference setting, the tank with its bench switch alone 2.0.

   Runs at the spread ends then showed the stops of attempt 3 again: chgtol=5e-13 stopped at
   slow_1p08V_0C, xt = -346.5 ohm, at 95.2 us, and chgtol=2e-13 at fast_1p32V_85C, xt = -267.8
   ohm, at 40.2 us, both with trouble at node vmid, the bench's mid reference behind its 10 ohm
   source resistance, which every drive edge moves by about 20 mV through the drive divider. With
   a 10 nF decoupling capacitor on vmid, and apart from that with 1 pF on ibias, the three runs
   that had stopped earliest (the two with trouble at ibias and the fast one) ran past 50 us. That
   is suggestive only, since any change in the deck moves the trajectory, so the setting was then
   run whole at all nine points.

   The bench keeps chgtol=2e-13 with the 10 nF on vmid (CMID in benches/loop.sp). With CMID in
   both, the reference (default chgtol) took 915,427 iterations and the setting 665,386 at
   typ_1p20V_27C, xt = -308.2 ohm, 27% fewer, with a largest difference of 0.038 degree (CMID alone
   moved the reference by 0.039 degree, and the setting lies within 0.066 degree of the reference
   without CMID). All nine corner and spread runs of the setting ran to 150 us and locked (below).
   restart.sp keeps the signoff options alone and no CMID; it was not run with the new setting.

5. Back to the default charge tolerance (cells of bea85cc, where the drive-pin RC of
   tm_ped became a capacitor on its drive slicer). With chgtol=2e-13 the clean-clone ``.ci/run``
   of bea85cc stopped the typical loop run at xt = −267.8 ohm at 40.2 us on 'timestep too small'
   at node vmid, while its other eight loop runs took 1,720 to 2,310 s of analysis and locked. A
   delay chain tried in tm_ped before had stopped the fast run at −308.2 ohm the same way. The
   restart benches never used the setting. benches/loop.sp therefore drops it, and CMID stays.
   ``signoff sim signoff/tonus_match.toml loop --corner CORNER -j 3`` at the three corners, with
   ``restart_strobe restart_gap`` beside them, locked at all nine points and met every row that
   the loop met before; the misses that were listed stand (window_skew and switch_step at fast,
   their spread rows). The runs took 47 to 52 CPU minutes each. A copy of the deck of the typical
   run at −308.2 ohm with ``rusage all``, run outside signoff as a twelfth run beside them, took
   871,833 Newton iterations (3005 s of analysis), against 616,135 with the charge tolerance and
   the cells before bea85cc.

CPU time a corner
-----------------

With the setting the bench keeps (chgtol=2e-13 and CMID), each run an ``ngspice -b run.sp`` of
the deck that ``signoff sim ... loop --corner CORNER`` writes, with ``rusage all``, ten runs side
by side on the 8 cores (the nine below and the reference with CMID, 915,427 iterations in 2468.8
CPU seconds):

================ ======== ======== =========== ============ ====================================
Corner           xt (ohm) MOS      Iterations  CPU minutes  Loop measurement
================ ======== ======== =========== ============ ====================================
typ_1p20V_27C    -308.2   314      665,386     28.4         locked, lock at 24.4 us, residual 1.07 degree
typ_1p20V_27C    -346.5   314      663,044     27.9         locked, 32.4 us, 1.08 degree
typ_1p20V_27C    -267.8   314      636,533     28.2         locked, 10.8 us, 1.12 degree
slow_1p08V_0C    -308.2   314      609,086     27.4         locked, 32.4 us, 0.96 degree
slow_1p08V_0C    -346.5   314      608,509     27.3         locked, 37.2 us, 0.98 degree
slow_1p08V_0C    -267.8   314      580,027     25.4         locked, 14.8 us, 0.88 degree
fast_1p32V_85C   -308.2   314      679,903     29.4         locked, 10.8 us, 1.34 degree
fast_1p32V_85C   -346.5   314      684,171     30.2         locked, 33.2 us, 1.33 degree
fast_1p32V_85C   -267.8   314      656,315     27.7         locked, 14.8 us, 1.46 degree
================ ======== ======== =========== ============ ====================================

These CPU minutes do not follow the load alone: the typical deck with chgtol=2e-13 and without
CMID took 16.8 CPU minutes (666,169 iterations) as one of six or seven runs side by side, two hours
earlier, and ``signoff sim signoff/tonus_match.toml loop --corner typ_1p20V_27C --out build/typ7``, three runs
side by side and nothing else on the machine, after the ten, gave the same figures at xt = -308.2 ohm
(residual 1.0654 degree) at 30.3 CPU minutes, and 29.8 and 29.4 at -346.5 and -267.8 ohm: a
start-up probe of 4 us of the same deck took 27 s for 9,923 iterations then, 2.7 ms an iteration
against 1.5 ms in the runs of attempt 4 two hours before.

A clean-clone ``.ci/run`` of the commit that set it (235cd53, eight runs side by side) gave the
same loop figures at all nine points, with ``cpu_min`` 23.6, 22.1 and 21.9 at typical (xt = -308.2,
-346.5, -267.8 ohm), 21.4, 21.6 and 20.5 at slow and 21.5, 23.6 and 22.4 at fast. A second one, of a32de04 (the
same bench), gave 15.6, 15.5 and 14.9 at typical, 14.8, 14.9 and 14.3 at slow and 15.4 and 16.0 at
fast at -267.8 and -346.5 ohm, all locked; its fast run at -308.2 ohm had not ended when these
figures were read.

The figures before attempt 4, with the signoff options alone:

================ ======== ======== ============ ============================================================
Corner           xt (ohm) MOS      CPU minutes  Run
================ ======== ======== ============ ============================================================
typ_1p20V_27C    -308.2   314      24.4         ``signoff sim signoff/tonus_match.toml loop --corner typ_1p20V_27C --at xt=-308.2``, the bench before attempt 4, five runs side by side (the reference of attempt 3)
typ_1p20V_27C    -308.2   314      19.1         same command with ``--out build/loopnew`` and KLU with trtol=20 in the deck, four runs side by side
typ_1p20V_27C    -308.2   376      28.3         ``signoff sim ... loop --corner typ_1p20V_27C``, previous cells, reltol=1e-4 and gear
typ_1p20V_27C    -346.5   376      28.2         same run
typ_1p20V_27C    -267.8   376      26.9         same run
slow_1p08V_0C    -308.2   376      27.6         ``signoff sim ... loop --corner slow_1p08V_0C``, previous cells
slow_1p08V_0C    -346.5   376      27.3         same run
slow_1p08V_0C    -267.8   376      25.8         same run
fast_1p32V_85C   -308.2   376      29.6         ``signoff sim ... loop --corner fast_1p32V_85C``, previous cells
fast_1p32V_85C   -346.5   376      30.0         same run
fast_1p32V_85C   -267.8   376      27.8         same run
================ ======== ======== ============ ============================================================

The slow and fast corners have not been run on the 314-MOS cells with the committed setting
outside CI; CI runs them, eight at a time, and prints each run's ``cpu_min``.

Where the time goes
-------------------

Of the 183,000 accepted time points of the reference run of attempt 2 (376 MOS), about a fifth are the 4 ns floor of the
largest step and the rest cluster at six places in each carrier period: the two drive edges
(about 95 points each), the two PWM window openings (about 85) and the two sense zero crossings
(230 to 250 each), where the sense slicer, the XOR, the peak detector's write and reset phases
with their 10 ns delays, the error amplifier's switches and the window's end follow each other
within 60 ns. A quarter of all time points are rejected and retried. What is left to reach 15
minutes is in the circuit: fewer distinct edge instants a period (the peak detector's phase
sequence is the largest) or about 60 fewer MOS at the same iteration count.

With chgtol=5e-13 (attempt 4) a carrier period at 100 us took 509 accepted points against 990 in
the reference: about 200 from the 4 ns floor, 36 at each drive edge, 49 to 54 at each window
opening, where the bench switch closes on about 5 V and discharges through its 1 ohm in half a
nanosecond, 43 to 54 at each sense zero crossing and 36 at each window end. The window openings,
set by the bench switch, are now the largest cluster.

Whole CI run
------------

A clean-clone ``.ci/run`` of 0747339 (HOME empty) took 83 minutes of wall time and 424 CPU minutes
(user and system time of all its processes). For its first 45 minutes six loop runs of the crossings
and other runs shared the 8 cores with it, so both figures are high. The loop runs inside it cost
about 28 CPU minutes each against 16 to 20.5 when nine ran side by side alone, and the longest
single runs were the loop at fast and the two restart benches.

With the extracted tm_ped in every bench, a clean-clone ``.ci/run`` of cd39ded took 80 minutes of
wall time and 377 CPU minutes, with three to four other runs beside it for most of the time, and
one of d2a039f took 58 minutes and 345 CPU minutes with nothing else running. Its loop runs took
about 30 CPU minutes each, nine on eight cores, and the three long runs at the end (restart_strobe,
restart_gap and testmode) about 22 CPU minutes each.
