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
path is an exact copy that writes vrefa onto pkref with the same timing, so pk
and pkref see the same reset, injection and droop.

tm_erramp is a switched-capacitor integrator around a two-stage Miller op amp.
In phr the sampling capacitor C_s (0.5 pF) sits across pk and pkref and shares
charge with the two write capacitors. In phw it is discharged into the summing
node, which adds C_s/C_i times the shared difference to vctrl (C_i = 0.25 pF).
The summing node and the top plate in phw sit at vr, a copy of pkref held on
0.5 pF, not at vcm. The plate on cb therefore swings only by pkref - vr, and its
parasitic capacitance carries no charge at lock. The switches on cb (XS2, XS4)
are equal PMOS devices at the same voltage and open before the switches on ct,
so the charge XS2 leaves on cb cancels the charge XS4 takes from the summing
node. A 25 ohm rsil link (XRL) between the summing node and the op amp gate is
the loop-gain injection point of the testbenches.

Because C_s shares with the 1 pF write capacitors, the step per period is
C_s/C_i * C_w/(C_w + 2*C_s) = 1.0 times pk - pkref. With a VGA slope G (volts of
amplitude per volt of vctrl) the AGC time constant is one period divided by
1.0*G. The vga bench of the present tm_vga gives G between 0.24 and 1.0 near
A = VDD/8, so the time constant lies between 0.8 and 3.3 us.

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
stab_erramp.

============================ ============ ============ ============ ==========
Figure                       typical      slow         fast         budget
============================ ============ ============ ============ ==========
peak_err_pct, 0.9 to 1.1 A   -3.6 to -3.5 -3.4 to -3.2 -4.9 to -4.7 within 1
idd_peak_ua                  24           22           26           80
dc_gain_db                   55.1         54.9         51.5
ugf_mhz                      18.8         9.7          22.1
opamp_pm_deg                 73.8         79.4         72.6         60
phase_margin_deg, loop       78.4         80.8         76.7         60, row 45
step_mv at +5 mV, design 10  8.5          8.0          8.9
step_mv at -5 mV, design -10 -11.3        -11.8        -10.9
input offset, mV             -0.71        -0.88        -0.49        0.75
vctrl range, V               0 to 1.17    0 to 1.05    0 to 1.29
idd_erramp_ua, vctrl high    33.8         32.0         35.2         50
============================ ============ ============ ============ ==========

The offset is taken as half the sum of the two steps. Note that it counts twice
at the detector, because the charge sharing halves the difference.

The agc bench runs tm_bias, tm_vga, tm_peak, tm_erramp, tm_ped (for sq_s) and
tm_pwm with its threshold held at vcm + A/2. The sense steps through 63, 84,
112, 150 and 200 mV at zero crossings in one transient, and the amplitude is
half the peak-to-peak of agc_p and agc_n over the last two periods of each
step. Its figures depend on the tm_vga of the moment. Take them from your own
run of ``signoff sim signoff/tonus_match.toml agc --corner typ_1p20V_27C``.

Known problems
--------------

The peak error is outside its budget at every corner. The replica reaches
vrefa as a step after the reset and keeps charging for the rest of phw, while
the signal path stops at the peak of the sine. The charger current falls by
only a factor of e for every 1.5 mV of overdrive, because the gain at the diode
node is near 20, so pkref ends 9.7 mV above vrefa and pk 4.3 mV above the peak
at typical. You can reduce it with more gain at the diode node or by ending the
replica write when the signal path stops charging.

The agc bench does not settle yet. A typical run on the tm_vga of this
writing (signoff sim signoff/tonus_match.toml agc --corner typ_1p20V_27C) gave
amplitude_dev_pct of 4.7, 14.8, 18.5, 33.3 and 57.6 at 63 to 200 mV and
thd_pct of 15.1. A scratch run at 200 mV from power-up showed the integrator
stepping by 1.0 times pk - pkref every period as designed, but the VGA slope near
vctrl = 0.6 was only 0.26, so the AGC time constant was about 3 us and the
first 8 us were spent leaving the upper rail. The 7.2 us steps of the bench are
too short for that. tm_vga was being changed between these runs, so repeat
them once it is fixed.

The detector reads the positive peak of agc_p alone. An output common mode of
the VGA below vcm therefore raises the amplitude by the same amount, and the agc
bench prints that common mode as cm_mv.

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
  typical run of the agc bench, with a VGA slope near 0.24. C_i is now 0.25 pF.
