AGC detector and error amplifier (tm_peak, tm_erramp)
=====================================================

Design
------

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
charge with the two write capacitors. In phw it is discharged into the summing
node, which adds C_s/C_i times the shared difference to vctrl (C_i = 0.5 pF).
The summing node and the top plate in phw sit at vr, a copy of pkref held on
0.5 pF, not at vcm. The plate on cb therefore swings only by pkref - vr, and its
parasitic capacitance carries no charge at lock. The switches on cb (XS2, XS4)
are equal PMOS devices at the same voltage and open before the switches on ct,
so the charge XS2 leaves on cb cancels the charge XS4 takes from the summing
node. A 25 ohm rsil link (XRL) between the summing node and the op amp gate is
the loop-gain injection point of the testbenches.

Because C_s shares with the 1 pF write capacitors, the step per period is
C_s/C_i * C_w/(C_w + 2*C_s) = 0.5 times pk - pkref. With a VGA slope G (volts of
amplitude per volt of vctrl) the error shrinks by 1 - 0.5*G a period, so the
loop is stable for G below 4 and the AGC time constant is one period divided by
0.5*G. The agc bench on a reworked tm_vga showed G near 2 at lock for 112 to
200 mV and near 0.06 at 63 mV, where the VGA is close to its highest gain.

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
first step lasts 12 us and each later one 6.4 us. The amplitude is half the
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

The run at typ_1p20V_27C gave the figures below. It used a tm_vga that was
being reworked at the time and differs from git HEAD. Its netlist is kept in
the cells.spice of the run folder until the next agc run, so repeat the run on
the tm_vga you have.

========== ================= ========= ====== ======== ===================
Sense, mV  amplitude_dev_pct drift_pct cm_mv  vctrl_v  agc_p peak over vcm
========== ================= ========= ====== ======== ===================
63         3.2               1.0       -5.2   0.421    143.4 mV
84         7.0               0.8       -6.2   0.462    148.6 mV
112        10.3              0.0       -6.3   0.490    153.9 mV
150        11.2              2.2       -6.0   0.515    155.7 mV
200        -5.3              9.9       -6.5   0.558    130.5 mV
========== ================= ========= ====== ======== ===================

The last column comes from the pmax measurement in run.log and is the quantity
that the loop holds at vrefa - vcm (150 mV). thd_pct of agc_p - agc_n at 200 mV
was 6.7. The agc_amplitude row is not met at typical. Slow and fast were not
run.

Known problems
--------------

The peak error meets its budget at typical and slow, and misses it by 0.05 % at
fast for 1.1 A. The replica offset is set for a clean 1.25 MHz sine, so it
tracks the dynamic error only as far as the VGA output keeps that shape. A
physical fix (more gain at the diode node, or a replica that sees a sine) would
remove the offset and its spread over the corners (0.3 % at typical, 0.9 % at
slow and -1.0 % at fast).

The agc bench is out of its row for two reasons that lie in tm_vga. The output
is asymmetric: at 112 mV the positive peak of agc_p is 153.9 mV above vcm, but
its negative peak is 166.5 mV below, and agc_n swings 166.2 and 175.5 mV. The
loop holds the positive peak of agc_p, so the half peak-to-peak of both outputs
comes out 10 % high. The gain slope also spans a factor of about 30. Near lock
at 112 to 200 mV it is about 2, which made the loop with C_i = 0.25 pF swing
between two states every period. At 63 mV it is about 0.06, so the error there
falls by only 3 % a period and the step does not settle in 6.4 us.

The 200 mV step has not settled after 12 us with the halved step gain (drift
9.9 %). A first step of about 16 us is needed, which costs about half a CPU
minute.

Every edge of the drive slicer in tm_ped falls on a peak of the sense, because
the drive leads by 90 degrees. At each edge agc_p, agc_n and vctrl dip together
by about 15 mV and return with a 7 mV overshoot (seen at 9.8 us in a scratch
run of the agc deck). The detector can catch that overshoot. The shared IBIAS
node carries the kick, so a decoupled bias in the top would reduce it.

The detector reads the positive peak of agc_p alone. An output common mode of
the VGA below vcm therefore raises the amplitude by the same amount, and the agc
bench prints that common mode as cm_mv (-5 to -6.5 mV at typical).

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
  C_i is now 0.5 pF.
