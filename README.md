# tonus-match

tonus-match is a 1.2 V transistor-level mixed-signal IP on IHP SG13G2 that keeps one element of a HIFU transmit array tuned at 1.25 MHz. It senses the phase between the half-bridge drive and the tank voltage V_CFix, and sets the conduction window of a synchronous switched capacitor until V_CFix lags the drive by 90 degrees. An AGC holds the sensed sine at VDD/8, so the window threshold maps linearly onto the tuning capacitance.

## Set-up

    make typ      # the whole loop on transistors at 1.2 V, 27 C
    make test     # the measurement tests, then signoff run, then the open list

The project needs `signoff`, its sign-off command, with ngspice, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Everything not yet met is listed in signoff/pending, which CI prints.
