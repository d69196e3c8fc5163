Window comparators and threshold DAC
====================================

tm_pwm compares each AGC output with V_TH in a two-stage comparator and
opens the switch window while both outputs are below V_TH. tm_tdac replaces
V_TH by a ladder tap in test mode.

Figures
-------

Figures from ``signoff sim signoff/tonus_match.toml pwm --corner CORNER``
(x = 0.5·A, ideal sine sources through 1 kohm) and ``... tdac ...``:

======================  ===========  ===========  ===========
Figure                  typical      slow         fast
======================  ===========  ===========  ===========
window centre lag (ns)  3.81         4.93         3.40
duty error (% abs.)     -0.31        -0.84        +0.21
supply current (uA)     123          113          131
DAC settling up (ns)    525          796          476
DAC settling down (ns)  479          778          410
======================  ===========  ===========  ===========

Window timing
-------------

You measure the window against the sense with::

    signoff sim signoff/tonus_match.toml window --corner CORNER

The testbench runs the AGC front end without the tank, with 200 mV of sense and V_TH at 0.1,
0.3, 0.5 and 0.7 of A above vcm. It prints skew_deg for each level, which is the centre of the
PWM window minus the nearest sense zero crossing averaged over four windows (two periods), in
degrees, as tools/loop_phase.py takes it against the tank node. Negative is early.
window_skew_deg is the level with the largest skew. The rising and falling windows differ by
about 4 ns at typical, from the output offset of tm_vga, so always average whole periods.

Design failures
---------------

Comparator tail in triode at the slow corner
   The input pair (w = 4 um, L = 1 um) needed about 0.5 V of Vgs at the slow
   corner, so at the decision point the tail had only 172 mV on comparator A
   and 79 mV on the idle side. The pair is now 16 um wide and runs in weak
   inversion, which leaves 244 mV at the decision point
   (``signoff sim ... pwm --corner slow_1p08V_0C``, probed on the run's deck).

Window later than the 2 ns budget
   The opening edge takes 4.5 ns at typical and 6.7 ns at slow, because the
   first stage must slew its mirror node about 0.4 V from the rail before the
   second stage turns. Doubling both stage currents (80 uA more) moved the
   window centre only from 3.8 to 3.4 ns at typical, so it was not kept. The
   fixed part of the lag is left to the phase-advance capacitors in tm_vga,
   which are sized to the lag of tm_vga and tm_pwm together. The 2 ns budget of tm_pwm alone is
   missed, by 1.8 ns at typical and 2.9 ns at slow.

DAC settling measured on the wrong edge
   The tdac bench looked only for a falling edge, but V_TH rises from vsum to
   tap 22 at typical and fast, so no settling time was found. The bench now
   starts once below the tap range and once above it and prints both times.

Window skew spread over V_TH
   The loop bench moves the window by 1.3 to 1.8 degrees between the two ends of xt, while the
   window testbench with a DC threshold gave only 0.62 degree from 0.1 A to 0.7 A at typical
   (with a reworked tm_vga). The rest is probably the ripple that the proportional path puts on
   V_TH at twice the carrier. It is odd about the zero crossing, so it moves both window edges
   the same way, by about 2 x r/A radians at x = A for a ripple of amplitude r. 3 mV gives
   about 1 degree. It cannot be seen on a DC threshold, so check it on the loop.

