Loop bench run time
===================

The loop bench simulates the whole IP with its tank for 150 us, from the supply ramp through three
C_Error half-periods. Its CPU time is ngspice's total analysis time, which the bench prints with
``rusage time`` and the loop measurement reports as ``cpu_min``. The budget is 15 CPU minutes a
corner, with a goal of 8. It is still missed: 24.4 CPU minutes at typical with the setting the
bench keeps (19.1 with KLU and trtol=20, which failed at two spread ends, below).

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

CPU time a corner
-----------------

================ ======== ======== ============ ============================================================
Corner           xt (ohm) MOS      CPU minutes  Run
================ ======== ======== ============ ============================================================
typ_1p20V_27C    -308.2   314      24.4         ``signoff sim signoff/tonus_match.toml loop --corner typ_1p20V_27C --at xt=-308.2``, the committed bench, five runs side by side (the reference of attempt 3)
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
