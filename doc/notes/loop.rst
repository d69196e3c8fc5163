Tuning loop
===========

The loop bench (benches/loop.sp) drives the whole IP with the bench tank: a 5 V half-bridge
through 1.35 uH, C_Fix, the transducer at reactance xt, the bench AC switch on C_S = 260 pF, and
C_Error = 39 pF switched at 16.7 kHz from 60 us. The supply ramps up in 1 us, RSTN is released at
3 us and the drive starts at 2 us. tools/loop_phase.py reads only the half-bridge and tank nodes and
takes the phase error of every carrier cycle from the fundamentals of both.

Gain chain
----------

The loop gain is L(s) = K·(1 + sτ_z)/(s·(1 + sτ)), times the prefilters and the delay of the
detector and the window. The integral gain is K = K_D·a·(gm1/C)·K_C·K_T and the zero is
τ_z = b/(a·gm1/C), with a the V_OEA weight in vsum and b the proportional gain. The tank pole is
1/τ = 129 krad/s (τ = 7.8 us). The table lists each factor as simulated on the schematic. The model
takes the same numbers.

============================ ================================ =========== =========== =========== ===============
Factor                       Bench                            typ         slow        fast        plan
============================ ================================ =========== =========== =========== ===============
K_D, xo average (V/rad)      ped_block, lags 60 and 120 deg   0.3815      0.3432      0.4198      VDD/pi
gm1/C (1/s)                  ped_block, lags 88 and 92 deg    137.7e3     142.9e3     121.3e3     138e3
a, follower (V/V)            ped_block, same runs             0.938       0.935       (1)         1
a, sum weight of vb          R_s into the gm2 output          about 0.99  about 0.99  about 0.99  1
b, gm2·R_s (V/V)             ped_block, same runs             1.064       1.079       1.043       1.07
K_C at x = 0.1 A (nF/V)      window_ceq                       2.09        2.34        1.89        (4/pi)cosθ·C_S/A
K_C at x = 0.3 A (nF/V)      window_ceq                       1.99        2.22        1.81        2.11 at 1.2 V
K_C at x = 0.6 A (nF/V)      window_ceq                       1.64        1.82        1.49        1.77 at 1.2 V
K_T (rad/nF)                 tank elements, not simulated     2.54        2.54        2.54        2.54
K_D·K_C·K_T at x = 0.3 A     from the rows above              1.93        1.93        1.93        2.05
============================ ================================ =========== =========== =========== ===============

(1) Not run. The follower gain was added to ped_block after the fast run, and the typical figure
is from build/ped_gain/blk5_typ.

Commands, each with ``--corner CORNER``: ``signoff sim signoff/tonus_match.toml ped_block
--out build/ped_gain/blk4_CORNER`` and ``... window_ceq --out build/ped_gain/kc_CORNER``
(kc_typ at typical). window_ceq drives tm_pwm with ideal sines at A = VDD/8 and takes C_EQ as the
fundamental current of the bench AC switch and C_S over ω·V at V_TH = vcm + x·A, then K_C between
x and x + 0.1 A. Its K_C is 5 to 7% under the plan at every level. About 4% of that is the 10 pF
off-capacitance of the bench switch, which stays in series with C_S while the switch is open, so
the slope is (C_S − 9.6 pF) times the planned one. The loop bench has the same switch.
K_D·K_C does not depend on the supply, as planned (0.760 to 0.761 at the three corners).

The phase loop of the stability bench (doc/notes/ped.rst) closes the transistor-level filter,
integrator, follower and sum through a bench model with K_D·K_C·K_T = 2.05, the plan at
cos θ = 0.955, and a 0.4 us delay:

============================ =========== =========== =========== ==========
Figure                       typ         slow        fast        goal
============================ =========== =========== =========== ==========
crossover (krad/s)           289         291         281         ≥ 250
phase margin (deg)           66.6        63.5        70.9        ≥ 60
crossover at 1.6 K (krad/s)  454         454         448
phase margin at 1.6 K (deg)  50.8        46.6        55.1        ≥ 60
============================ =========== =========== =========== ==========

From ``signoff sim signoff/tonus_match.toml stability --corner CORNER --out
build/ped_gain/stab4_CORNER``. The crossover is set mostly by b, since the zero lies slightly
below the tank pole, and it is K_D·K_C·K_T·b/τ within 5%.

With this chain the closed loop at typical (xt = −308.2 ohm) gives a peak error of 1.79, −1.70 and
1.70 degrees 3 to 4.4 us after the three C_Error steps, 0.18 to 0.35 degree 25 us after them and a
residual_phase_err_deg of 0.33, against 2.90 and 1.02 before. It locks from power-up in 12.4 us and
draws 0.647 mW. The run is ``signoff sim signoff/tonus_match.toml loop --corner typ_1p20V_27C --at
xt=-308.2,-267.8 --out build/ped_gain/loop_typ``, of which the −267.8 ohm point was stopped to keep
to two simulations, and took 18.4 CPU minutes (1104 s of analysis, shared machine). The peaks and
the 25 us figures are read from its loop.dat with the cycle phase of tools/loop_phase.py. Its
switch_step_v is 10.9 V against 5.2 V in the table below, with a window skew of −0.05 degree. The
run used the tm_vga and loop bench that another change had in the working tree at the time, so that
figure is not yet traced to either change.

Results
-------

Figures on the schematic from ``signoff sim signoff/tonus_match.toml loop --corner CORNER`` at ``reltol=1e-4`` and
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

With the extracted tm_ped
-------------------------

Since cd39ded every bench that holds tm_ped simulates its reduced extraction (layout notes). The
figures below come from the loop runs of the clean-clone ``.ci/run`` of cd39ded, all nine side by
side with the rest of CI, so the CPU minutes are about twice those of an idle machine. The other
cells are schematics.

============== ========== ====== ======== ========== ========= ========= =========== =========== =====
Corner         xt (ohm)   locked lock (us) residual   settling  power     window skew switch step CPU
                                           (degree)   (us)      (mW)      (degree)    (V)         (min)
============== ========== ====== ======== ========== ========= ========= =========== =========== =====
typ_1p20V_27C  -308.2     1      12.4     0.42       0         0.648     +0.84       2.63        32.9
typ_1p20V_27C  -346.5     1      10.0     0.49       0         0.652     -0.11       1.96        34.2
typ_1p20V_27C  -267.8     1      15.6     0.31       0         0.643     +0.66       1.33        33.0
slow_1p08V_0C  -308.2     1      19.6     0.68       0         0.513     -0.06       3.17        33.3
slow_1p08V_0C  -346.5     1      25.2     0.74       0         0.517     -0.77       6.22        34.4
slow_1p08V_0C  -267.8     1      6.0      0.64       0         0.509     -0.05       3.28        30.5
fast_1p32V_85C -308.2     1      18.0     0.66       0         0.782     +1.63       4.78        29.6
fast_1p32V_85C -346.5     1      14.8     0.72       0         0.787     +0.65       1.12        35.5
fast_1p32V_85C -267.8     1      24.4     1.10       0         0.789     +1.31       3.54        34.2
============== ========== ====== ======== ========== ========= ========= =========== =========== =====

Against the schematic runs of b0233d4 the residual moved by -0.03 to +0.16 degree at typical, rose
by 0.19 to 0.26 degree at slow and moved by -0.13 to +0.03 degree at fast, and at the nominal
reactance the window opens 0.33 degree later at typical and 0.40 degree later at fast. residual_phase and function are met at every point. The
stretch figure of 1 degree is missed at fast at -267.8 ohm (1.10).

With the error amplifier of 6ee93e8 the nominal point gave 0.42, 0.69 and 0.66 degree of residual,
+0.78, -0.06 and +1.55 degrees of window skew and 2.66, 3.31 and 4.90 V of switch step at typical,
slow and fast (``signoff sim signoff/tonus_match.toml loop --corner CORNER --at xt=-308.2``, runs
build/loop_CORNER of a worktree of cd39ded with that cell).

Restart
-------

Two benches run the same tank (benches/tank.inc) at the typical corner, and tools/restart_phase.py
judges them. In benches/restart_strobe.sp TSTROBE is high from 60 to 80 us with TCODE at 0 and TCLK
stopped, and the record ends at 110 us. In benches/restart_gap.sp the half-bridge stops from 50.6
to 250.6 us and the record ends at 285 us. The loop must be back within 3 degrees 25 us after the
strobe falls and after the drive resumes. Both keep the default charge tolerance, as the loop bench
now does: with 2e-13 C the strobe case stopped at 28.2 us on 'timestep too small' at node ibias.

On the cells of 131b56b, ``signoff sim signoff/tonus_match.toml restart_strobe --corner
typ_1p20V_27C`` gives 0.04 degree before the strobe and 5.4 us after it (21.5 CPU minutes), and
``restart_gap`` gives 0.28 degree before the gap and 15.3 us after it (25.1 CPU minutes). The two
cases once shared one 345 us record (5.4 and 14.9 us, 36 CPU minutes). A run of that deck at
ngspice's default tolerance with trap gave 5.5 and 34.4 us, so the restart figures depend on the
tolerance much more than the loop bench's phase error does.

With the proportional transconductor of b0233d4 the gap case stopped at 163.6 us, inside the gap,
on 'timestep too small' at the bench's half-bridge switch (clean-clone CI run of 0747339). The
drive-activity hold froze the integrator but left the proportional pair's tails on nb. With the
XOR output static, that pair pulled vsum, and V_TH with it, to the full-scale error, where the
window comparators saw no crossing and PWM hovered at the switch's threshold. The tails XPT1/XPT2
now take the freeze-gated bias ntg, so in a hold both halves of the pair stop and vsum rests on the
held V_OEA. The gap case then settles in 12.5 us, with 0.28 degree before the gap (21.9 CPU
minutes, ``signoff sim signoff/tonus_match.toml restart_gap --corner typ_1p20V_27C --out
build/rg_typ``, schematic).
