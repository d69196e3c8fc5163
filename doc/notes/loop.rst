Tuning loop
===========

The loop bench (benches/loop.sp) drives the whole IP with the bench tank: a 5 V half-bridge
through 1.35 uH, C_Fix, the transducer at reactance xt, the bench AC switch on C_S = 260 pF, and
C_Error = 39 pF switched at 16.7 kHz from 60 us. The supply ramps up in 1 us, RSTN is released at
3 us and the drive starts at 2 us. tools/loop_phase.py reads only the half-bridge and tank nodes and
takes the phase error of every carrier cycle from the fundamentals of both.

Results
-------

Figures from ``signoff sim signoff/tonus_match.toml loop --corner CORNER`` at ``reltol=1e-4`` and
gear. Lock is the time from which the error stays within 3 degrees until the first C_Error step.

============== ========== ====== ======== ========== ========= ========= =========== ===========
Corner         xt (ohm)   locked lock (us) residual   settling  power     window skew switch step
                                           (degree)   (us)      (mW)      (degree)    (V)
============== ========== ====== ======== ========== ========= ========= =========== ===========
typ_1p20V_27C  -308.2     1      25.2     1.02       0         0.616     -0.93       5.2
typ_1p20V_27C  -346.5     1      33.2     1.03       0         0.620     -1.21       4.8
typ_1p20V_27C  -267.8     1      10.8     1.10       9.7       0.611     +0.27       0.7
slow_1p08V_0C  -308.2     1      33.2     1.09       0         0.488     -1.07       6.9
slow_1p08V_0C  -346.5     1      38.0     1.09       0         0.491     -1.48       7.6
slow_1p08V_0C  -267.8     1      16.4     0.98       0         0.483     -0.21       3.9
fast_1p32V_85C -308.2     1      10.8     1.31       0         0.744     -0.50       3.5
fast_1p32V_85C -346.5     1      34.0     1.31       0         0.749     -0.83       4.3
fast_1p32V_85C -267.8     1      14.8     1.45       12.2      0.738     +0.97       2.5
============== ========== ====== ======== ========== ========= ========= =========== ===========

Restart
-------

The restart bench (benches/restart.sp, tools/restart_phase.py) runs the same tank at the
typical corner for 345 us. TSTROBE is high from 60 to 80 us with TCODE at 0 and TCLK stopped, and
the half-bridge stops from 110.6 to 310.6 us. The loop must be back within 3 degrees 25 us after
the strobe falls and after the drive resumes.

``signoff sim signoff/tonus_match.toml restart --corner typ_1p20V_27C`` at reltol=1e-4 and gear
gives 0.03 degree before the strobe, and settling times of 5.4 us after the strobe and 14.9 us
after the drive gap, in 36 CPU minutes. A run of the same deck at ngspice's default tolerance with
trap gave 5.5 and 34.4 us, so the restart figures depend on the tolerance much more than the loop
bench's phase error does.
