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

Each figure below names the run that made it and says whether tm_ped was its schematic or its
extracted layout; every other cell is always its schematic. Rows marked (ext.) come from the
clean-clone `.ci/run` of cd39ded, the first in which every bench that holds tm_ped simulates its
reduced extraction (error amplifier before 6ee93e8). The agc rows come from the error amplifier of
6ee93e8 on the schematic of tm_ped, which was taken out again (doc/notes/agc.rst); with the present
cells agc_amplitude reads up to 17.6% at fast (ext., clean-clone run of cd39ded). Rows marked (ext., present cells) come
from `signoff sim` runs of the present cells with the extracted tm_ped, named in the notes. Rows marked (sch.) are older schematic
runs of the cells of b0233d4, with tm_ped's estimated wire loads, as named in the notes. The loop
rows are at the bench's nominal sense level (100 kohm sense leg). At 63 mV sense, slow, the stretch
row fails and a C_Error step takes the error outside 3 degrees for several microseconds, while
residual_phase and settling hold.

| Row | Limit | Typical | Slow, 1.08 V, 0 C | Fast, 1.32 V, 85 C | Run |
|---|---|---|---|---|---|
| function_typ: loop locks and holds every C_Error step | 1 | 1 (ext.) | | | `signoff sim ... loop --corner CORNER --at xt=XT` |
| function: lock at xt = −346.5 and −267.8 ohm | 1 | 1, 1 (ext.) | 1, 1 (ext.) | 1, 1 (ext.) | same |
| residual_phase, last 5 us of each half-period | ≤ 3 degrees | 0.42 (ext.) | 0.68 (ext.) | 0.66 (ext.) | same |
| residual_phase_stretch | ≤ 1 degree (stretch) | 0.42 (ext.) | 0.68 (ext.) | 0.66 (ext.) | same |
| residual at xt = −346.5 and −267.8 (not a row) | | 0.49, 0.31 (ext.) | 0.74, 0.64 (ext.) | 0.72, 1.10 (ext.) | same |
| settling to 3 degrees after a C_Error step | ≤ 25 us | 0 (ext.) | 0 (ext.) | 0 (ext.) | same |
| power | ≤ 1.6 mW | 0.648 (ext.) | 0.513 (ext.) | 0.782 (ext.) | same |
| window_skew (project row), at −346.5, −308.2, −267.8 | ±1 degree | −0.11, +0.84, +0.66 (ext.) | −0.77, −0.06, −0.05 (ext.) | +0.65, +1.63, +1.31 (ext.) | same |
| switch_step (project row), same points | ≤ 3 V | 1.96, 2.63, 1.33 (ext.) | 6.22, 3.17, 3.28 (ext.) | 1.12, 4.78, 3.54 (ext.) | same |
| agc_amplitude, 200 down to 63 mV | ±5% | −0.9 to +0.7 (sch.) | −19.7 to +0.7 (sch.) | −1.9 to +1.2 (sch.) | `signoff sim ... agc --corner CORNER` |
| agc_amplitude, 10 us after 63 back to 200 mV | ±5% | +2.0 (sch.) | +7.2 (sch.) | +2.6 (sch.) | same |
| ped_offset, mean ± 3σ of 30 samples at 63 and 200 mV | ±2 degrees | | −1.41 to +0.38 (ext., present cells) | | `signoff sim ... ped --corner slow_1p08V_0C` |
| ped_offset_rc_bcs (project row), the same with rsil and MIM at best case | ±2 degrees | | −1.65 to +0.19 (ext., present cells) | | `signoff sim signoff/ped_passives.toml ped` |
| stability, least phase margin | ≥ 45 degrees | 66.3 (ext., present cells) | 63.1 (ext., present cells) | 65.3 (ext., present cells) | `signoff sim ... stability --corner CORNER` |
| hold_droop (project row), frozen V_OEA leakage | ±1 nA | | | −0.80 (ext., the largest of three) | `signoff sim ... ped_block --corner CORNER` |
| testmode_code, 100 degree lag | ±1 degree | −0.16 (ext.), at one TCLK phase; one step (0.70) lower at another | | | `signoff sim ... testmode --corner typ_1p20V_27C` |
| testmode_duty (project row), threshold from the duty | ±0.5 step | −0.24 to −0.08 (ext.) | | | same |
| restart_strobe (project row) | ≤ 25 us | 4.1 (ext.) | | | `signoff sim ... restart_strobe --corner typ_1p20V_27C` |
| restart_gap (project row) | ≤ 25 us | 11.8 (ext.) | | | `signoff sim ... restart_gap --corner typ_1p20V_27C` |

With the proportional path of its own, the loop gain is near 280 krad/s, twice the tank's envelope
pole. On the schematic of b0233d4 the error after a C_Error step peaked at 1.44 to 2.18 degrees
over the corners at xt = −308.2 ohm and was 0.03 to 0.68 degree 25 us after the step (cycle errors
of tools/loop_phase.py). With the extracted tm_ped of bea85cc the loop locks from power-up in
12.4 us at typical, 18.0 us at slow and 18.0 us at fast (xt = −308.2 ohm, `signoff sim ... loop
--corner CORNER`). A typical loop run takes 871,833 Newton iterations, over the budget of 700,000,
since the bench is back on the default charge tolerance (doc/runtime.rst; loop_run_time in the
open list). The window opens late at fast
and the switch closes on up to 6.2 V, so the window and switch-step rows stand in the open list.
The AGC does not settle within 5 us at every level and corner (agc_amplitude and agc_tau in the
open list). An error amplifier that met both at typical and fast was taken out again, because with
the new lower clamp it stopped one loop run (doc/notes/agc.rst). With the extracted
tm_ped the stability bench first found V_OEA latched on its lower clamp, which starved the
integrator's fold while V_OEA was under vcm. The lower clamp now grounds the mirror gate instead,
and the bench finds lock at every corner (doc/notes/ped.rst, design failures).

The drawn core, tm_ped, is 1399.6 by 72.8 um (101,951 um2, `signoff run signoff/tm_ped.toml`), DRC
clean and matched by LVS, with its picture in doc/tm_ped_layout.png. `make core-pex` reduces
Magic's extraction (couplings under 1 fF lumped to ground, serpentine legs merged) to the netlist
that every bench holding tm_ped simulates (doc/notes/layout.rst). On it the detector offset of
ped_lock is −0.30, −0.31 and −0.29 degree at typical, slow and fast (extracted).

The rows not listed here (the model, its agreement with the transistors, the
logic flow) are not built yet and stand in signoff/pending.

## Use

    make typ      # the whole loop on transistors at 1.2 V, 27 C
    make test     # the measurement tests, then signoff run, then the open list

`make corners` runs the loop at the three corners and both ends of the reactance spread, `make crossings` the loop and the block benches at the six crossings of the supply and temperature ranges that the corners leave out (doc/crossings.rst), `make mc VDD=1.08` the detector's mismatch samples, `make ped-passives` the same with best-case passives, and `make testmode`, `make agc`, `make ped`, `make stability`, `make restart_strobe` and `make restart_gap` one bench each at the typical corner. `make core-gds` draws tm_ped into build/gds/tm_ped.gds, `make lvs` and `make pex` check and extract it through signoff, `make core-pex` reduces the extraction for the benches, and `make layout-png` redraws doc/tm_ped_layout.png.

The project is judged by `signoff`, its sign-off command, with ngspice, Icarus Verilog, KLayout and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/tonus_match.toml` runs every bench at its corners and holds each figure to its limit, `signoff run signoff/tm_ped.toml` holds the drawn core to DRC, LVS and its own row, and `signoff run signoff/ped_passives.toml` holds the detector offset with slow transistors and best-case passives; `make signoff` runs all three. Only a last line of SIGNOFF PASS is signed off. Everything not met yet, and every part not built yet, is listed in signoff/pending, which CI prints.

CI (`.ci/run`) installs what it uses, then runs `make test`.

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them
- doc/notes/: design notes of each block, with the design failures met and their fixes
- doc/runtime.rst: the CPU time of the loop bench at each corner
- doc/crossings.rst: the loop at the crossings of the supply and temperature ranges
- doc/notes/layout.rst and doc/tm_ped_layout.png: the drawn phase-error detector
