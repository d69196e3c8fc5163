Loop bench run time
===================

The loop bench simulates the whole IP with its tank for 150 us, from the supply ramp through three
C_Error half-periods. Its CPU time is ngspice's total analysis time, which the bench prints with
``rusage time`` and the loop measurement reports as ``cpu_min``. The budget is 15 CPU minutes a
corner, with a goal of 8.

CPU time a corner
-----------------

The runs below used the committed cells with 376 MOS in all, at ``reltol=1e-4`` and gear, as
``signoff sim signoff/tonus_match.toml loop --corner CORNER`` runs them.

============== ============== ============ =========================================
Corner         xt (ohm)       CPU minutes  Run
============== ============== ============ =========================================
typ_1p20V_27C  -308.2         28.3         ``signoff sim ... loop --corner typ_1p20V_27C``
typ_1p20V_27C  -346.5         28.2         same run
typ_1p20V_27C  -267.8         26.9         same run
slow_1p08V_0C  -308.2         27.6         ``signoff sim ... loop --corner slow_1p08V_0C``
slow_1p08V_0C  -346.5         27.3         same run
slow_1p08V_0C  -267.8         25.8         same run
fast_1p32V_85C -308.2         29.6         ``signoff sim ... loop --corner fast_1p32V_85C``
fast_1p32V_85C -346.5         30.0         same run
fast_1p32V_85C -267.8         27.8         same run
============== ============== ============ =========================================

Every run is over the 15 minute budget, by a factor of 1.7 to 2. Most of the time goes into the
time points that the switching edges force (140,000 points for 150 us). The DAC tree alone holds
152 of the 376 MOS and idles in normal operation, and each idle MOS costs as much a Newton
iteration as a working one.

Tolerance
---------

A looser tolerance is allowed only where one window gives the same cycle-by-cycle phase error as
``reltol=1e-4`` within 0.1 degree. The comparison was run at typ_1p20V_27C, xt = -308.2 ohm, on
the same cells, over the C_Error window from 55 to 150 us (117 carrier cycles), with
``python3 tools/phase_compare.py REFERENCE CANDIDATE --first 55e-6 --last 150e-6``. The reference
is the gear run at ``reltol=1e-4`` of the table above.

=========================== ============ ================== ==================== ==================
Setting                     CPU minutes  Largest difference Mean difference      Verdict
=========================== ============ ================== ==================== ==================
default reltol, trap        8.0          0.454 degree       0.201 degree         not equal
reltol = 3e-4, trap         13.4         0.143 degree       0.043 degree         not equal
default reltol, gear        (stopped)    none               none                 time step too small at 63 us
reltol = 1e-4, trap         24.5         0.033 degree       0.018 degree         equal
=========================== ============ ================== ==================== ==================

No setting that passes the comparison meets the budget, so the loop bench keeps ``reltol=1e-4``
with gear. The 15 minute budget is missed and stays an open item.
