AGC detector and error amplifier (tm_peak, tm_erramp)
=====================================================

Design
------

The held top-plate reference vt described below (XS6, XCT, XS7, with C_i at 0.25 pF) was taken
out of cells/tm_erramp.spice again, which is back at the cell of cd39ded. Together with the lower
V_OEA clamp of d2a039f it stopped the loop at xt = −346.5 ohm, typical, at 116.2 us on 'timestep
too small' at node vmid (clean-clone CI of d2a039f), while each change alone let that run finish
(0.47 and 0.49 degree of residual). The figures below with vt are from the schematic runs named
there, and the cause of the stop is not found yet.

tm_peak turns the sense slicer's square (sq_s) into two non-overlapping phases.
phw follows sq_s high and phr follows sq_s low, each delayed by a 10 ns rsil/cmim
RC, so a 10 ns gap separates them. The gap that follows phr and precedes phw
is the reset slot (sq_s high, both phases low), in which pk and pkref are pulled
to VSS. In phw the signal path writes the positive peak of agc_p onto a 1 pF
capacitor. An NMOS pair compares agc_p with pk, a wide PMOS mirror subtracts the
two branch currents, and a diode (XPA6) takes only the excess of the input
side. The charger XPA7 copies that current into pk, so the loop can raise pk
but never pull it down. Outside phw the diode node is held at VDD. The replica
path is a copy that writes vrefa onto pkref with the same timing, so pk and
pkref see the same reset, injection and droop. The copy differs in one device:
the pkref side of its pair (XRA2) is 8.5 % wider than XPA2, so pkref settles
about 5 mV lower than it otherwise would. That offset cancels the different
history of the two paths. The replica meets vrefa as a step after the reset and
keeps charging until phw ends, while the signal path stops at the peak of the
sine, and the gain at the diode node (near 20) lets the replica creep 9.7 mV
above vrefa against 4.3 mV for the signal path at typical.

tm_erramp is a switched-capacitor integrator around a two-stage Miller op amp.
In phr the sampling capacitor C_s (0.5 pF) sits across pk and pkref and shares
charge with the two write capacitors. In phw its bottom plate (cb) goes to the
summing node and its top plate (ct) to vt, a copy of pkref held on C_t (0.5 pF).
The summing node follows vr, a second copy of pkref held on its own 0.5 pF,
which the top plate never reaches. Both copies are refreshed from pkref in phr.
The plate on cb therefore swings only by pkref - vr, and its parasitic
capacitance carries no charge at lock. The switches on cb (XS2, XS4) are equal
PMOS devices at the same voltage and open before the switches on ct, so the
charge XS2 leaves on cb cancels the charge XS4 takes from the summing node. A
25 ohm rsil link (XRL) between the summing node and the op amp gate is the
loop-gain injection point of the testbenches.

The top plate shares its charge with C_t, so the summing node receives
C_t/(C_t + C_s) = 0.5 of the sampled charge, and C_i is 0.25 pF to make up for
it. XS3 draws its channel charge from vt when it closes and gives it back only
when it opens, after cb has left the summing node. A dummy (XS7, 0.75 um wide,
source and drain on vt) returns that charge while XS3 is closed. Without it vt
sat 1.8 mV below vr through phw. Because C_s also shares with the 1 pF write capacitors, the step per period
is C_s/C_i * C_t/(C_t + C_s) * C_w/(C_w + 2*C_s) = 0.5 times pk - pkref. With a
VGA slope G (volts of amplitude per volt of vctrl) the error shrinks by
1 - 0.5*G a period, so the loop is stable for G below 4 and the AGC time
constant is one period divided by 0.5*G. An AC sweep of vctrl on the present
tm_vga gives G between 0.43 and 1.04 at the 63 to 200 mV locks at typical and
fast. At slow the 200 mV lock lies where the law is flat (vga notes).

Sign of vctrl
-------------

pk above pkref (amplitude too large) moves vctrl up, which lowers the gain of
the present tm_vga. To reverse the sign, exchange the names pk and pkref in the
.subckt line of tm_erramp. The held reference then comes from pk, which is
equal to pkref at lock.

Ports
-----

========== ========= ==========================================================
Pin        Direction Description
========== ========= ==========================================================
nb, pb     input     bias, unit NMOS w=2u l=1u and PMOS w=4u l=1u = 10 uA
vcm        input     VDD/2 tap, gate load only (unused in tm_erramp)
vrefa      input     vcm + VDD/8 tap, gate load only
agc_p      input     VGA positive output, one NMOS gate of 4u x 1u
sq_s       input     sense slicer square, CMOS
pk, pkref  output    held peak and replica, valid from the end of phw to the
                     end of phr
phw, phr   output    write and read phases, non-overlapping by 10 ns
vctrl      output    integrator output, 0 to VDD, drives the VGA gate
========== ========= ==========================================================

Results
-------

The figures below come from ``signoff sim signoff/tonus_match.toml BENCH
--corner CORNER`` on the schematic, for the benches peak, erramp and
stab_erramp at typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_85C. The stab_erramp
deck has since been merged into the stability bench, which breaks the same loop
at the same link.

============================ ============ ============ ============== ==========
Figure                       typical      slow         fast           budget
============================ ============ ============ ============== ==========
peak_err_pct, 0.9 to 1.1 A   0.26 to 0.41 0.80 to 0.97 -1.05 to -0.87 within 1
idd_peak_ua                  24           22           26             80
dc_gain_db                   55.1         54.9         51.5
ugf_mhz                      18.8         9.7          22.1
opamp_pm_deg                 73.8         79.4         72.6           60
phase_margin_deg, loop       76.2         78.9         74.3           60, row 45
step_mv at +5 mV, design 5   4.28         4.09         4.48
step_mv at -5 mV, design -5  -5.68        -5.86        -5.48
input offset, mV             -0.70        -0.89        -0.50          0.75
vctrl range, V               0 to 1.17    0 to 1.05    0 to 1.29
idd_erramp_ua, vctrl high    33.8         32.1         35.2           50
============================ ============ ============ ============== ==========

The offset is half the sum of the two steps, because the step gain is 1 in
this bench (pk and pkref come from sources, so there is no charge sharing). A
negative offset makes the loop settle with pk about 0.7 mV above pkref.

The agc bench runs tm_bias, tm_vga, tm_peak, tm_erramp, tm_ped (for sq_s) and
tm_pwm with its threshold held at vcm + A/2. The loop starts at 200 mV, because
vctrl leaves the supply ramp near its upper rail, where the gain is lowest. The
sense then steps down through 150, 112, 84 and 63 mV at zero crossings. The
first step lasts 30 us and each later one 10 us. The amplitude is half the
peak-to-peak of agc_p and agc_n over the last two periods of each step, and
drift_pct compares the peak-to-peak of agc_p in those two periods with the two
before them, so a value near 0 shows a settled step. The figures are printed in
the order 63 to 200 mV, then for a last step from 63 mV back up to 200 mV.

For every step the bench also prints agc_tau_us, the AGC time constant. It takes the
amplitude of agc_p - agc_n in each period after the step and finds where the error to the
last period of the segment falls to 1/e of the first period's, interpolated on a log scale. A
step that never gets there prints the segment length (10 us). step_error_pct is that first
error, so you can see the size of the step that the figure rests on. The limit is 5 us at
every level and every corner. Run ``signoff sim signoff/tonus_match.toml agc --corner
typ_1p20V_27C``, which takes about 4.5 minutes on one thread.

The figures below come from the agc bench on the schematic of the present cells
(tm_ped with its estimated wire loads, before 7d7b410), in the run folders
build/agc_helper/agc2_typ, agc2_slow and agc2_fast. The last row is the
step from 63 mV back to 200 mV. amplitude_dev_pct by sense level:

========= ======== ======== ========
Sense, mV typical  slow     fast
========= ======== ======== ========
63        -0.91    -0.42    -1.94
84        0.29     0.66     0.42
112       0.68     0.20     1.16
150       0.47     -19.71   0.99
200       0.38     -2.75    0.75
63 to 200 1.97     7.22     2.58
========= ======== ======== ========

drift_pct by sense level:

========= ======== ======== ========
Sense, mV typical  slow     fast
========= ======== ======== ========
63        0.24     0.25     0.42
84        0.21     0.32     0.27
112       0.21     1.26     0.23
150       0.32     3.72     0.33
200       0.05     0.00     0.07
63 to 200 -1.36    -2.13    -1.56
========= ======== ======== ========

agc_tau_us by step:

========== ======== ======== ========
Step, mV   typical  slow     fast
========== ======== ======== ========
200 to 150 1.66     10.00    1.64
150 to 112 1.03     3.01     1.06
112 to 84  1.29     1.64     1.40
84 to 63   0.99     1.12     1.34
63 to 200  1.11     1.29     1.35
========== ======== ======== ========

thd_pct of agc_p - agc_n at 200 mV was 1.41 (typical), 2.04 (slow) and 1.40
(fast). The agc_amplitude row and the 5 us limit are met at typical and fast.
At slow the 150 mV step leaves -19.7% (agc_tau_us at the full 10 us) and the
last step +7.2%.

The erramp bench on the present tm_erramp (build/agc_helper/erramp2_typ,
erramp2_slow and erramp2_fast) gives steps of 4.85 and -5.05 mV (typical), 4.06
and -5.82 mV (slow) and 4.93 and -4.96 mV (fast) for +5 and -5 mV, an offset of
-0.10, -0.88 and -0.02 mV. opamp_pm_deg is 75.4, 88.1 and 72.3. The stability
bench (build/agc_helper/stab2_typ, stab2_slow and stab2_fast) gives the error
amplifier loop 78.5, 81.0 and 76.9 degrees at 21.5, 20.1 and 21.2 MHz, and the
VGA common-mode loop 66.8, 68.0 and 65.3 degrees.

Known problems
--------------

The peak error meets its budget at typical and slow, and misses it by 0.05 % at
fast for 1.1 A. The replica offset is set for a clean 1.25 MHz sine, so it
tracks the dynamic error only as far as the VGA output keeps that shape. A
physical fix (more gain at the diode node, or a replica that sees a sine) would
remove the offset and its spread over the corners (0.3 % at typical, 0.9 % at
slow and -1.0 % at fast).

The agc bench is out of its row at slow because of the VGA gain law. The first
200 mV level lies where the law is flat, and the held peak still asks for less
gain there, so vctrl runs up to 0.93 V. After the step to 150 mV it crawls back
through the flat region, where G is near zero. A VGA whose law reaches below
0.675 V/V at slow without raising THD at typical is the next step (vga notes).

Every edge of the drive slicer in tm_ped falls on a peak of the sense, because
the drive leads by 90 degrees. At each edge agc_p, agc_n and vctrl dip together
by about 15 mV and return with a 7 mV overshoot (seen at 9.8 us in a scratch
run of the agc deck). The detector can catch that overshoot. The shared IBIAS
node carries the kick, so a decoupled bias in the top would reduce it.

The detector reads the positive peak of agc_p alone. An output common mode of
the VGA below vcm therefore raises the amplitude by the same amount, and the agc
bench prints that common mode as cm_mv (-0.7 to -2.4 mV at typical).

Design failures
---------------

Each entry gives the symptom, the cause and the fix.

* First error amplifier, summing node at vcm. The step per period showed an
  offset of -6.2 mV (erramp, typical). About 2 fC a period came from the charge
  of NMOS switches on the summing node and 1 mV from the cb parasitics swinging
  by VDD/8. The summing node now sits at a held copy of pkref, and equal PMOS
  switches on cb cancel, which brought the offset to -0.7 mV.
* First detector with a 4u x 1u PMOS mirror and a 20 uA tail. pk ended 13 mV and
  pkref 19 mV above their inputs, because the mirror output ran in triode with
  the diode node near VDD - 0.25 V. A 16u x 2u mirror on a 10 uA tail brought
  that to 4.3 and 9.7 mV, which still leaves the error above.
* A two-diode stack on the charger node, tried for more headroom on the mirror,
  starved the charger, so pk never reached the peak (-240 mV). It was reverted.
* The agc bench at first failed its operating point, because the integrator
  has no DC path. The bench now ramps VDD, VMID and RSTN from 0 in 1 us.
* With C_i = 0.5 pF the loop was still settling after 10 us at 200 mV in a
  typical run of the agc bench, with a VGA slope near 0.24, so C_i went to
  0.25 pF. That value was reversed by the oscillation below.
* Replica error, first detector. peak_err_pct was -3.5 % at typical. A cascode
  on the pair drains (gate at VDD) brought pk to 1.4 mV over the peak but left
  pkref 8.1 mV over vrefa (-4.5 %). A 2 um pair with a 4 um mirror slowed the
  mirror and gave -12.5 %. A 0.5u x 2u diode and charger gave -3.8 %, and with
  4 um the charger could not follow the sine (-23 %). A 2.5 uA bias in each
  mirror gave -3.8 %. These runs were made on copies of the peak deck. The
  offset in XRA2 was kept instead.
* With C_i = 0.25 pF the agc bench settled into a two-period oscillation at 112
  to 200 mV (pk - pkref alternating between +17 and -24 mV), because the VGA
  slope near lock is about 2 and the error was multiplied by 1 - 2.3 a period.
  C_i went back to 0.5 pF then.
* Top plate on the op amp reference. After the step from 63 mV back to 200 mV,
  the amplitude was still +11.5% (typical) 10 us later, and pk - pkref
  alternated in sign every period (+97, -43, +77, -38 mV). In phw the top plate
  of C_s went to vr, so its charge lifted vr, and with it the summing node and
  vctrl, by C_s/C_R times the sampled error until phr restored vr. vctrl
  therefore stood at twice the step while the peak was written (0.43 to 0.63 V
  in phw, 0.53 V after it), and the extra charge on vr spilled into pkref in
  phr. The top plate now goes to vt on its own capacitor, C_i is halved to keep
  the step, and the same step segment settled to +2.5% in 6.4 us with no
  alternation (scratch copies of the agc deck with a 16 us first segment,
  build/agc_helper/step2_typ and stepC_typ). The C_i = 0.25 pF oscillation above
  may have come from the same effect.
* Held copy vt without a dummy switch. The erramp bench gave steps of 10.99 and
  1.16 mV for +5 and -5 mV at typical, an offset of +6.1 mV in step terms, and
  the agc bench held every level 2 to 3.4% low at typical and 63 mV at -5.06% at
  fast (build/agc_helper/erramp1_typ and agc1_CORNER). XS3 took charge from vt
  at the start of phw while cb was on the summing node, so C_s left phw holding
  vt - vg = -2.2 mV. Moving XS3 to the early phase (5.3 mV) or making C_t 1 pF
  with C_i 0.333 pF (5.0 mV) barely helped. Dummies of 0.5 and 1 um gave +1.37
  and -1.48 mV (build/agc_helper/er_D0.5 and er_D1), so XS7 is 0.75 um.
