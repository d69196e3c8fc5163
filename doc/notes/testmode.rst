Test-mode bench
===============

benches/testmode.sp runs the whole IP with the test controller (rtl/tm_testctl.sv) in Icarus
through ngspice's d_cosim. SENSE lags DRIVE by 100 degrees at 200 mV. TSTROBE rises at 5 us, and
TCODE steps through 16, 0, 1, 2, 4, 8, 16, 31 and 16 in 5 us steps from 20 us while the controller
waits its 2048 TCLK, so the switch duty of each code is measured in the same run. The controller
then counts the XOR over 1024 TCLK and raises TDONE near 80.4 us; the run stops at 84 us.
tools/testmode_code.py turns TPHASE into code_err_deg and each code's duty into the threshold
error against its ladder tap, in ladder steps (the project row testmode_duty).

Design failures of the bench
----------------------------

1. The run did not finish. With TCLK as an analog pulse source (2 ns edges), the four corners of
   each of its 40.96 MHz periods were breakpoints, 164 a microsecond, and a run went past 50
   minutes. Cause: TCLK reaches only the controller, yet it was made on the analog side. Fix: a
   digital d_osc source feeds the controller directly. The first 12 us took 101,296 Newton
   iterations instead of 196,080.
2. The run failed at TDONE. While the controller's outputs went into ngspice, ngspice backed up
   its time step just after they switched at TDONE (80.3589 us), to a time before its last call to
   the controller, and the Icarus shim logged 'time reversal' errors, which signoff counts as a
   failed run. It happened alike with the outputs as analog nodes through dac_bridges (1 ns and
   200 ns ramps), as digital nodes written out with eprvcd, with the clock from d_osc or from a
   d_source file, and with the controller's output delay at 100 ps or 0. Fix: benches/testmode_ctl.sv
   wraps the controller, records the time TDONE rose and TPHASE into testmode_ctl.txt inside the
   co-simulation, and gives d_cosim one constant output, so no output switches during the run.
   TPHASE is read at the TCLK edge after the one that set TDONE: both are set on the same edge,
   and a read in the block woken by TDONE's rise depended on the order of that edge's updates.
   ``signoff sim ... testmode --corner typ_1p20V_27C --out build/tm6`` with the later read gave the
   same TPHASE 142.
3. ngspice sets trtol to 1 by itself when XSPICE devices are present ('Reducing trtol to 1 for
   xspice A devices'), so a trtol option in this deck has no effect; it runs the KLU solver.

Results
-------

``signoff sim signoff/tonus_match.toml testmode --corner typ_1p20V_27C --out build/tm5``:
TDONE rose at 80.359 us with TPHASE 142, 99.84 degrees for a lag of 100, so code_err_deg is
-0.16 against ±1. The thresholds read back from the duty lie within -0.14 to +0.07 ladder step of
their taps at codes 0 to 8, but 2.1 mV (-0.61 step) and 1.7 mV (-0.51 step) below them at codes 16
and 31, against ±0.5 step; that project row stays open. The read-back takes the AGC amplitude from
the peaks of agc_p and agc_n (151.6 and 152.1 mV there), so a peak above the fundamental, from the
VGA's distortion, reads as a threshold that is low; that has not been separated from a true
threshold error yet.
