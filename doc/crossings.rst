Operating-range crossings
=========================

The locked corners are typical, slow at 1.08 V and 0 C, and fast at 1.32 V and 85 C. The supply
and temperature ranges also allow the six other combinations of {ss, ff} × {1.08, 1.32 V} ×
{0, 85 C}. ``make crossings`` runs the loop at the nominal reactance (xt = −308.2 ohm) at each of
them, as a locked corner with its supply and temperature moved, and then the block benches there::

    signoff sim signoff/tonus_match.toml loop --corner CORNER --at vdd=V --at temp=T --at xt=-308.2

Results
-------

Loop figures on the schematic of the cells of b0233d4, one run a crossing, all six side by side
with a CI run, so the CPU minutes are about twice those of an idle machine. The run folders were
build/x/CORNER-VV-TC.

============== ======= ===== ====== ========= ============== ============= ============ ========== =========
Corner         VDD (V) T (C) Locked Lock (us) Residual (deg) Settling (us) Window (deg) Switch (V) CPU (min)
============== ======= ===== ====== ========= ============== ============= ============ ========== =========
slow_1p08V_0C  1.08    85    1      25.2      0.64           0             −0.95        7.89       42.4
slow_1p08V_0C  1.32    0     1      10.8      0.23           0             −0.41        2.82       49.7
slow_1p08V_0C  1.32    85    1      9.2       0.78           0             −1.25        5.46       49.2
fast_1p32V_85C 1.08    0     1      14.8      0.31           0             +1.87        6.31       45.8
fast_1p32V_85C 1.08    85    1      13.2      0.72           0             +1.40        4.77       42.8
fast_1p32V_85C 1.32    0     1      17.2      0.37           0             +1.75        7.87       49.0
============== ======= ===== ====== ========= ============== ============= ============ ========== =========

Every crossing locks from power-up and holds every C_Error step, with a residual of at most 0.78
degree, and at the bench's nominal sense level (100 kohm sense leg) no C_Error step takes the
error outside 3 degrees. No crossing needs a row of its own for the loop's function or residual.

The window timing does not hold at the crossings. At slow it opens early and at fast late, up to
1.87 degrees, and the bench switch closes on up to 7.9 V. The window_skew and switch_step rows,
which stand in the open list at the locked corners, miss by more here. The window lead of tm_vga
and the delay of tm_pwm track the supply and temperature differently, which is the repair still
open for these rows.

Before the proportional path was added to tm_ped (cells of 131b56b), two crossings were run on the
same command: fast at 1.08 V and 85 C locked with a residual of 1.42 degrees (window −0.40 degree,
3.95 V), and slow at 1.32 V and 0 C stopped at 13.0 us on 'timestep too small' at node vmid. The
second ran through on the cells of b0233d4.

Block benches
-------------

``signoff sim signoff/tonus_match.toml ped_block stability pwm tdac vga --corner CORNER --at
vdd=V --at temp=T`` on the same cells ran through at the three slow crossings, and ped_block also
at fast, 1.08 V and 0 C, before the session ended. Stability holds (least margin 62.6 to 65.9
degrees), and the slicer hysteresis is 0.06 to 0.07 mV where it was measured. At slow, 1.08 V and
85 C the hysteresis measure finds no slicer crossing at all: the 5 mV, 250 kHz sine of the bench
does not move the sense slicer's output through the half supply there, so the hysteresis, and the
slicer offset that goes with it, are not known at that crossing. Its cause (a slicer offset above
5 mV or too little slicer gain there) has not been found yet.

Not run
-------

The vga_cm, peak, erramp and agc benches at every crossing, and the remaining benches at the other
two fast crossings.
