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

4. The duty read-back missed at codes 16 and 31 (-0.61 and -0.51 step, 2.1 and 1.7 mV low).
   Cause: the read-back inverted the duty on a sine whose amplitude was the peak of agc_p and
   agc_n. The VGA compresses its output (about 1% third harmonic at 200 mV), so the peak lies
   below the fundamental and the waveform crosses a threshold earlier than that sine does, which
   reads as a threshold that is low, most at mid-range. The same run read on the sine still gives
   52.15 mV against the 54.23 mV tap at code 16 and 103.32 against 105.03 mV at code 31. Fix: the
   bench writes agc_p, agc_n and vcm, and tools/testmode_code.py finds the threshold at which the
   recorded waveforms give the measured duty (53.88 and 104.30 mV there). The comparators and V_TH
   were not changed.

Results
-------

``signoff sim signoff/tonus_match.toml testmode --corner typ_1p20V_27C --out build/tm/rb1``, on the
schematic of the cells as committed in 131b56b: TPHASE 142 (99.84 degrees for a lag of 100), so
code_err_deg is -0.16 against ±1. That reading is at one phase of TCLK against the drive: the
1024-cycle window spans 31.25 drive periods and the count is rounded to a quarter, so at another
phase the code can read one step (0.70 degree) lower. The thresholds read back from the duty lie
within -0.22 to -0.04 ladder step of their taps at every code, against ±0.5 (testmode_duty).

Logic bench
-----------

``bash tools/run_logic.sh`` runs rtl/tb_tm_testctl.sv against the controller in Icarus and prints
failures and unknown_outputs, which rows logic_bench and logic_reset hold at 0. Besides the phase
sweep, the rounding, the holds and the strobe and reset cases with TCLK stopped, the testbench
checks the counting window to the cycle. In two strobes it drives DRVQ and XORQ on the falling TCLK
edge and counts TCLK rising edges from TSTROBE. The controller leaves reset two edges after the
strobe, waits 2048 TCLK, sees a drive rise two edges after it is sampled, starts 4 TCLK later and
counts 1024 XORQ samples, each two edges old. Window cycle 0 is therefore the XORQ sample on the
fifth edge after the one that samples the drive rise, and TDONE rises on the 1030th.

================  =========================  ====================  =====  ======  ==========
Pattern           DRVQ sampled high on edge  XORQ high in cycles   Count  TPHASE  TDONE edge
================  =========================  ====================  =====  ======  ==========
Ends inside       2049, the first one taken  0, 228 to 795, 1023   570    143     3079
Ends outside      2048 (ignored), then 2200  -1, 300 to 480, 1024  181    45      3230
================  =========================  ====================  =====  ======  ==========

TPHASE is min(255, (count + 2) >> 2), and both counts sit next to a rounding step, so one count
more or less moves the code. A window that is short or starts late loses a count in the first
pattern, and one that is long or starts early gains one in the second.

To see the checks fail, you can build a copy of the controller with one constant changed and run it
against the testbench, for example:

.. code-block:: sh

   iverilog -g2012 -o build/logic_slip/window_1025.vvp \
       build/logic_slip/tm_testctl_window_1025.sv rtl/tb_tm_testctl.sv
   vvp -n build/logic_slip/window_1025.vvp

==================  ========  ==================================================
Change              failures  Checks that failed
==================  ========  ==================================================
WINDOW 1025         3         TDONE one edge late in both, TPHASE 46 for 45
WINDOW 1023         3         TDONE one edge early in both, TPHASE 142 for 143
START_DELAY 5       4         TDONE one edge late and TPHASE off in both
START_DELAY 3       4         TDONE one edge early and TPHASE off in both
WAIT_CYCLES 2047    2         rise on edge 2048 taken, TDONE on 3078, TPHASE 46
WAIT_CYCLES 2049    2         rise on edge 2049 missed, TDONE never rose, TPHASE 0
==================  ========  ==================================================

The copy with WAIT_CYCLES 2049 also widens the timer to 12 bits, because 2048 does not fit in 11.
Without the exact-window case the testbench passes both WINDOW copies with failures = 0.

The same one-cycle slip is kept as a planted fault of signoff/tonus_match.toml (window_slip):
tests/faults/window_slip.patch ends the window one cycle early in a copy of the project, and
``signoff run`` expects logic_bench to fail there. Applied by hand to a copy of rtl/ and tools/, it
gave failures = 3.
