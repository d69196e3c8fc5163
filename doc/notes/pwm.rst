Window comparators and threshold DAC
====================================

tm_pwm compares each AGC output with V_TH in a two-stage comparator and
opens the switch window while both outputs are below V_TH. tm_tdac replaces
V_TH by a ladder tap in test mode.

Figures
-------

Figures on the schematic from ``signoff sim signoff/tonus_match.toml pwm --corner CORNER``
(x = 0.5·A, ideal sine sources through 1 kohm, runs in build/helper_pwm/base_CORNER) and
``... tdac ...``. Each edge delay is taken from the input crossing of V_TH that makes the
edge to PWM at VDD/2 on 2 pF. The skew is the largest difference among the four edge delays
of a period. The supply current is that of tm_pwm alone, without tm_bias.

==========================  ===========  ===========  ===========
Figure                      typical      slow         fast
==========================  ===========  ===========  ===========
opening delay (ns)          4.38         6.56         2.95
closing delay (ns)          3.16         3.22         3.77
skew (ns)                   1.23         3.35         0.83
window centre lag (ns)      3.77         4.89         3.35
duty error (% abs.)         -0.31        -0.85        +0.19
supply current (uA)         77           71           82
DAC settling up (ns)        525          796          476
DAC settling down (ns)      479          778          410
==========================  ===========  ===========  ===========

Both figures of a row agree between comparator A and comparator B within 25 ps, so the
table gives the larger. The 2 ns delay and 0.5 ns skew of the plan are missed at every
corner.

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

Preamp chain ahead of the mirror stage
   A diode-loaded NMOS preamp (the 16 um pair, PMOS diodes with a cross pair at half their
   width, 20 uA) and a second one (10 uA), followed by a mirror stage and an inverter, kept
   every node but the last off the rails. With l=0.5u loads the opening and closing delays
   were 5.9 and 5.4 ns at typical, 6.9 and 7.1 ns at slow and 6.1 and 4.1 ns at fast. With
   l=0.25u loads they were 6.1 and 6.3 ns at slow, with a skew of 0.26 ns. Each preamp gave
   a gain of only 3 to 5 at a lag of 0.8 to 1.5 ns, because the PMOS diode gates, the cross
   pair and the drains of the 16 um pair put 30 to 50 fF on nodes that have 40 to 80 uS.
   The mirror node still has to swing from the rail to the inverter threshold, which took
   2 ns on a 20 mV/ns input. The preamp outputs sit at VDD - Vsg, about 0.55 V at slow, so
   the NMOS pairs behind them left only 0.12 V on their tails. Wider loads for more gain
   made it slower (7.4 ns at slow). The cell was restored. Runs:
   ``signoff sim ... pwm --corner CORNER --out build/helper_pwm/v1_CORNER`` for the l=0.5u
   version. The others were scratch decks of that run with the cell replaced, which were
   not kept.

Output stage share of the delay
   On the preamp version at slow, PWM crossed VDD/2 about 1.1 ns after the last comparator
   node crossed its inverter threshold. The inverter, the gate and the driver into 2 pF take
   about half of the 2 ns budget at slow, and a driver twice as wide saved only 0.3 ns. A
   comparator that meets 2 ns must decide within about 1 ns of the input crossing, which on
   a slope near 1 mV/ns needs roughly 100 of gain ahead of any node that swings from a rail.
