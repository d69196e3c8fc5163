# tonus-match

tonus-match is a 1.2 V transistor-level mixed-signal IP on IHP SG13G2 that keeps one element of a HIFU transmit array tuned at 1.25 MHz. A half-bridge drives the transducer through a series inductor, with C_Fix and a synchronously switched capacitor C_S across it. The IP compares the phase of the tank voltage V_CFix with the drive and moves the conduction window of the AC switch until V_CFix lags the drive by exactly 90 degrees. An AGC holds the sensed sine at A = VDD/8, so the window threshold V_TH maps almost linearly onto the capacitance that the tank sees. A digital test mode freezes the loop, sets the switch duty from a 5-bit code and reads the phase back as an 8-bit code.

## Block diagram

```
 SENSE_P/N ──┬──► sense slicer ──┐
             │                   XOR ──► 2-pole prefilter ──┬──► gm-C integrator ──► V_OEA (clamped) ──┐
 DRIVE_P/N ──┼──► drive slicer ──┘                          └──► proportional path ───────────── sum ◄─┘
             │                                                                                  │ vsum
             │                                                     5-bit test DAC ──► mux ◄─────┘
             │                                                                         │ V_TH
             └──► attenuator ──► fixed stage ──► variable stage ──► agc_p, agc_n ──► comparators ──► NOR ──► PWM
                                                      ▲                  │
                                                      └── SC error amp ◄─┴── peak detector (phases from the sense slicer)
 IBIAS ──► bias mirrors and VDD ladder (vcm, vrefa, V_OEA range, DAC taps)
 TCLK, RSTN, TSTROBE, TCODE[4:0] ──► test controller (rtl/tm_testctl.sv) ──► TPHASE[7:0], TDONE
```

| Cell | Contents |
|---|---|
| tm_bias | IBIAS mirrors, rsil ladder from VDD to VSS with vcm, vrefa = vcm + VDD/8, the V_OEA range top and 32 DAC taps |
| tm_vga | rsil attenuator, fixed degenerated stage, triode-degenerated variable stage, common-mode loop, lead against the window delay |
| tm_peak | two-phase write and reset peak detector with a replica on vrefa |
| tm_erramp | two-stage Miller op amp as a switched-capacitor integrator |
| tm_ped | two matched slicers, XOR, prefilter, gm-C integrator with proportional path, V_OEA clamps, drive-activity hold, freeze |
| tm_pwm | two two-stage comparators, window NOR, output driver, 2 pF on V_TH |
| tm_tdac | 32:1 tree of long-L NMOS passes and the V_TH mux |

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA bias current into a diode-connected NMOS |
| SENSE_P, SENSE_N | input | divided V_CFix, 63 to 200 mV peak, SENSE_N at the bench mid-rail |
| DRIVE_P, DRIVE_N | input | divided half-bridge, ±227 mV square |
| PWM | output | AC switch command, 2 pF load |
| RSTN | input | asynchronous reset, presets V_OEA to mid-range |
| TCLK | input | 40.96 MHz test clock, may be stopped in normal operation |
| TSTROBE | input | test strobe, active high |
| TCODE[4:0] | input | switch duty code in test mode |
| TPHASE[7:0] | output | phase code, 180/256 degree a step |
| TDONE | output | TPHASE valid |
| XORQ, DRVQ | output | detector and drive-slicer copies for the test controller |

## Results

The figures below are from the schematic (transistor-level cells with estimated wire loads, no
extracted layout). Each names the command that made it. The loop figures are from the committed
cells and benches, in a clean-clone CI run of 235cd53 (`signoff run`, all three corners), and at
typical also from `signoff sim ... loop --corner typ_1p20V_27C --out build/typ7`, which gave the
same figures; the testmode figures are from the committed cells too. Ped, stability and the restart
rows are from the cells before tm_tdac's tree became NMOS passes, a tree that idles outside test
mode. The agc bench holds no tm_tdac.

| Row | Limit | Typical | Slow, 1.08 V, 0 C | Fast, 1.32 V, 85 C | Run |
|---|---|---|---|---|---|
| function_typ: loop locks and holds every C_Error step | 1 | 1 | | | `signoff sim ... loop --corner CORNER` |
| function: lock at xt = −346.5 and −267.8 ohm | 1 | 1, 1 | 1, 1 | 1, 1 | same |
| residual_phase, last 5 us of each half-period | ≤ 3 degrees | 1.07 | 0.96 | 1.34 | same |
| residual_phase_stretch | ≤ 1 degree (stretch) | 1.07 | 0.96 | 1.34 | same |
| settling to 3 degrees after a C_Error step | ≤ 25 us | 0 | 0 | 0 | same |
| power | ≤ 1.6 mW | 0.616 | 0.488 | 0.745 | same |
| agc_amplitude, 63 to 200 mV | ±5% | −3.0 to +0.9 | −15.4 to −2.2 | −4.2 to −0.4 | `signoff sim ... agc --corner CORNER` |
| ped_offset, mean ± 3σ of 30 samples | ±2 degrees | | −1.03 to −0.17 (63 mV), −0.51 to +0.37 (200 mV) | | `signoff sim ... ped --corner slow_1p08V_0C` |
| stability, least phase margin | ≥ 45 degrees | 66.8 | 68.0 | 65.3 | `signoff sim ... stability --corner CORNER` |
| testmode_code, 100 degree lag | ±1 degree | −0.16 (TPHASE 142) | | | `signoff sim ... testmode --corner typ_1p20V_27C` |
| testmode_duty (project row), threshold from the duty | ±0.5 step | −0.61 to +0.07 (codes 16 and 31 outside) | | | same |
| restart_strobe (project row) | ≤ 25 us | 5.4 | | | `signoff sim ... restart --corner typ_1p20V_27C` |
| restart_gap (project row) | ≤ 25 us | 14.9 | | | same |

The loop locks from power-up in 24.4 us at typical (xt = −308.2 ohm) and 32.4 us at slow. One loop run
takes 665,386 Newton iterations at typical and misses its budget of 15 CPU minutes; what it cost, and
how much the machine's speed moves that, is in doc/runtime.rst. At slow the
agc bench's 150 mV step has not settled at the end of its 10 us segment (the amplitude still moved
3.2% between its last two periods and the two before), so the −15.4% there is not a steady-state
figure yet.
The testmode bench runs the controller in Icarus through d_cosim, with TCLK from a digital source
and TPHASE recorded inside the co-simulation (doc/notes/testmode.rst); TDONE rises at 80.36 us.
The rows not listed here (the model, its agreement with the transistors, the logic flow) are not built
yet and stand in signoff/pending.

## Use

    make typ      # the whole loop on transistors at 1.2 V, 27 C
    make test     # the measurement tests, then signoff run, then the open list

`make corners` runs the loop at the three corners and both ends of the reactance spread, `make mc VDD=1.08` the detector's mismatch samples, and `make testmode`, `make agc`, `make ped`, `make stability` and `make restart` one bench each at the typical corner.

The project is judged by `signoff`, its sign-off command, with ngspice, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/tonus_match.toml` runs every bench at its corners and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. Everything not met yet, and every part not built yet, is listed in signoff/pending, which CI prints.

CI (`.ci/run`) installs what it uses, then runs `make test`.

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them
- doc/notes/: design notes of each block, with the design failures met and their fixes
- doc/runtime.rst: the CPU time of the loop bench at each corner
