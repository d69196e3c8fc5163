Layout of the phase-error detector (tm_ped)
============================================

tm_ped is drawn by layout/tm_ped.py from the kit's PCells (nmos, pmos, rsil, cmim, ptap1, ntap1).
The script reads every device, its size and its nets from cells/tm_ped.spice, so a size that changes
in the schematic changes in the layout on the next run. Only the placement is written in the script,
as a short table of groups (GROUPS) and a list of capacitors (CAPS).

You build and check the layout from the project root::

    make core-gds   # build/gds/tm_ped.gds
    make lvs        # signoff run signoff/tm_ped.toml --only drc,lvs
    make pex        # signoff extract signoff/tm_ped.toml tm_ped, writes build/extracted/tm_ped.spice
    make core-pex   # reduces it to build/extracted/tm_ped_reduced.spice, which every bench simulates

The script prints each group's position, the number of tracks, the size of the cell, and every
schematic device that the table does not place yet.

Floorplan
---------

The cell is one long strip with a routing channel along its middle.

============== ============ ==================================================================
Region         Height (um)  Contents
============== ============ ==================================================================
Lower row      0 to 5.7     NMOS devices and ptap1 ties
Channel        7.2 to 19.2  20 horizontal Metal3 tracks at a 0.6 um pitch
Upper row      20.7 to 72.8 PMOS devices in NWell runs with ntap1 ties, the filter resistors
                            (50 um legs)
Capacitor tier from 7.2     every cap_cmim, on Metal5 and TopMetal1 over the channel and the
                            upper row, from x = 106.1 um on
============== ============ ==================================================================

The groups follow the signal from left to right: sense slicer, drive slicer, complements, XNOR and
its output drivers, output buffers, timers, filter resistors, freeze logic, OTA bias,
clamps, reset, OTA, proportional path and follower. With the schematic of this writing the cell is
1399.6 um by 72.8 um, and the filter resistors alone take 658 um of the width.

Every device terminal reaches the channel on a straight vertical stub: Metal2 from the lower row,
Metal4 from the upper row and from the capacitors. Each net has one Metal3 track segment from its
leftmost to its rightmost stub, and the tracks are assigned left edge first, so two nets share a
track only where their segments are at least 1.2 um apart. Because stubs and tracks are on different
layers, no stub can touch a foreign track, and the wiring is correct by construction.

Every port is labelled on its Metal3 track (30/25 text over a 30/2 pin shape) in the top cell.

Matching
--------

* The two slicers are identical groups in the same orientation, at a pitch of 31.2 um. Their inner
  nets (sa1/da1, sa2/da2, sat/dat, sa3/da3) and their inputs (SENSE_P/DRIVE_P, SENSE_N/DRIVE_N) sit on
  the same track index, so each pair has the same stubs and the same track height. No capacitor lies
  over either slicer: XDC, the delay load on da2, is the first capacitor of the tier, after the
  output buffers.
* The slicer outputs s and d, and the complements sn and dn, cannot share a track, because both run
  to the XNOR. The shorter track of each pair is lengthened to the longer one.
* The complements XIS1/XIS2 and XID1/XID2 are side by side in one group, in the same orientation.
* An entry such as ``XOI1 XOI2 DTABTBATABTBATD`` places one finger of w/ng for each A or B, a
  dummy for each D (all terminals on the rail) and a tie for each T. The OTA pair XOI1/XOI2 is
  common-centroid (ABBA ABBA), the sources XOI4/XOI5 are ABBA with each 20 um device split into two
  10 um fingers, and the follower pairs and the proportional pair XPI1/XPI2 are interleaved the
  same way. Ties sit in the patterns because the 8 to 20 um long devices would otherwise break the
  latch-up distance.
* The mirror XOI8/XOI9 (w = 0.5 um, L = 20 um) is placed as D A B D with ties between, side by
  side but not interleaved, and so are XPT1/XPT2 and XPI3/XPI4. Splitting a single finger of 0.5
  to 2 um would change its width in the extracted netlist.
* The prefilter resistors XRF1/XRF2, the proportional prefilter XRP1 to XRP5, the degeneration
  XRG1/XRG2 and the sum resistor XRSUM are serpentines of the same leg length and pitch, side by side
  in one group.
* Every capacitor has its bottom plate on VSS, so the Metal5 plates over the channel and the upper
  row face the circuit with VSS.

A capacitor larger than 75 um by 75 um breaks MIM.g, so a cap_cmim taller than 56 um is split into
equal units side by side under one TopMetal1 plate (XCI into eight, XCF1, XCF2 and XCP1 into
two or more).
LVS adds the areas of parallel capacitors, so the split is invisible to it. The tier takes the
units' width from the schematic value each time the script runs.

Extracted netlist
-----------------

Magic's netlist of the present layout holds 5205 capacitors and 576 rsil legs, one for each leg of
the serpentines. Simulated as it stands, it is slow and at fast it does not converge. The ped_lock
run at typical took 833 CPU seconds against 14 s on the schematic for the same number of
iterations, because the 3784 couplings under 1 fF between signal nets, mostly where stubs cross
tracks, fill the LU factors. At fast, 1.32 V and 85 C, the operating point failed in gmin and source
stepping on the long chains of legs (singular matrix at inner serpentine nets).

``make core-pex`` therefore runs tools/reduce_extracted.py on it, which makes two changes:

* Every coupling under 1 fF becomes a capacitor of the same value to VSS at each of its nets. This
  is exact for a quiet neighbour and low by up to the coupling for a neighbour that switches the
  other way. The 201 couplings of 1 fF and more are kept.
* Two legs of one width that meet at a net which nothing else touches but grounded capacitors are
  merged into one rsil of their summed length, and the capacitance of that net is shared between
  the two ends. Every net that the schematic names is kept, so probes still find their nodes. The
  544 legs become 9 resistors, one for each resistor of the schematic after LVS merges XRP4/XRP5
  and XRG1/XRG2 at their unnamed middle nets, and the lengths agree within 0.01%.

The reduced netlist holds 810 capacitors with 6698 fF, against 6127 fF in Magic's, because each
lumped coupling counts at both nets. signoff's pex check matches it against the schematic. It is
the netlist named by ``extracted`` in signoff/tm_ped.toml and in the tm_ped entry of
signoff/tonus_match.toml, so every bench that holds tm_ped simulates the drawn core.

Results
-------

The figures below are from the layout of cells/tm_ped.spice as committed, built with ``make
core-gds`` and checked by ``signoff run signoff/tm_ped.toml`` (build/signoff/tm_ped).

================================ ========================================= ==============================================
Check                            Result                                    Command
================================ ========================================= ==============================================
DRC (kit deck)                   0 errors                                  ``signoff run signoff/tm_ped.toml --only drc``
LVS                              match                                     ``make lvs``
Extraction                       match, 6698 fF in the reduced netlist     ``make core-pex``, pex check of ``signoff run``
Area                             101,951 um2                               ``make lvs``
================================ ========================================= ==============================================

The project row of signoff/tm_ped.toml, xorq_offset, reads benches/ped_lock.sp. The bench holds
tm_ped alone, with kit diode references for nb and pb and bench sources for vcm, vhi and t31, and
prints the average of XORQ at a 90 degree lag and 200 mV as a phase against half the supply. Each
figure is from ``signoff sim signoff/tm_ped.toml ped_lock --corner CORNER --out build/RUN``.

=========================== ============ ============ ============ ===================================
Netlist                     Typical      Slow         Fast         Runs
=========================== ============ ============ ============ ===================================
Schematic (``--schematic``) −0.483 deg   −0.542 deg   −0.427 deg   lock_sch_CORNER
Extracted, reduced          −0.304 deg   −0.313 deg   −0.287 deg   lock_CORNER
=========================== ============ ============ ============ ===================================

The limit is ±2 degrees. The cell with the drive-pin RC that XDC replaced gave −0.212, −0.024
and −0.208 degree extracted and −0.425, −0.361 and −0.367 on the schematic.

Summed over the capacitors of the reduced netlist on each net, sa3 and da3 carry 17.3 and 19.0 fF,
s and d 35.8 and 37.5 fF (d also reaches XHR1), and sn and dn 20.8 and 25.8 fF. da2 carries 28.9 fF
against 10.1 fF on sa2: its track runs on to XDC, and that wire is part of the drive delay.

Failures met
------------

Shorted slicer outputs
  Cause: s and d were given one track index to match them, but both segments run to the XNOR and
  overlapped, so LVS saw sn and dn merged. Fix: only pairs whose segments are apart share a track.
  The script stops when a matched pair overlaps, and s/d and sn/dn are lengthened to equal tracks
  instead.

Unequal slicer loads
  Cause: the drive RC sat between the slicers and two capacitors lay over the drive slicer, so s
  carried 60.9 fF and d 46.1 fF, and da1 2.4 fF more than sa1. Fix: the slicers, complements and
  XNOR come first, and the capacitor tier starts after the output buffers.

EXTB.b on the serpentines
  Cause: the rsil PCell takes SegmentSpacing as the leg pitch, and its EXTBlock reaches 0.18 um
  past each leg. Fix: a pitch of w + 0.7 um.

M1.d, M3.d and M4.d
  Cause: a 0.29 um square via pad has 0.084 um2, and a track or drop between close stubs was
  shorter still. Fix: pads of 0.29 by 0.33 um (Metal1) and 0.29 by 0.5 um (Metal2 to Metal4), and
  tracks at least 0.8 um long.

Off-grid shapes
  Cause: pin positions were taken from the centres of PCell strips and bounding boxes. Fix: every
  position is snapped to the 5 nm grid.

LU.a and LU.b
  Cause: ties only at group ends left the active of the long-L timers and of the interleaved OTA
  devices more than 20 um from a tie. Fix: extra ties, and a T letter inside the patterns.

MIM.g and TM1.b
  Cause: 40, 10 and 36 pF capacitors exceed 5625 um2 in one MIM, and the TopMetal1 bridges first
  drawn between the units left notches narrower than 1.64 um. Fix: units of at most 56 um by 56 um
  under a single TopMetal1 plate.

Two devices named XRS1
  Cause: a schematic edit named the sum resistor XRS1, like the reset inverter's NMOS, and the
  script kept only one of them. Fix: the script renames the second one NAME.2 and says so. The
  schematic has since named the resistor XRSUM.

Silent stop in KLayout
  Cause: ``sys.exit`` with a message inside ``klayout -zz -r`` ends the run without printing the
  message. Fix: the script prints its error to stderr before it exits.

Wire loads in the schematic
  Cause: cells/tm_ped.spice carried 13 estimated wire loads (XCw1 to XCw13) until the extraction
  could stand in the loop, and LVS refuses them as ideal elements. Fix: they left the schematic
  once every bench simulated the reduced extraction.

Latched lower clamp in the stability bench
  Cause: with the extracted netlist, the operating point of the stability bench's phase loop put
  V_OEA at 0.067 V with the lower clamp engaged and the fold nodes f1 and f2 at 0.12 V, also from
  a .nodeset at the lock values, while the schematic's sat at lock. The clamp latched (ped notes).
  The phase loop then read the proportional path alone, and at fast the measure found no unity
  crossing (clean-clone run of cd39ded). Fix: the lower clamp pulls the mirror gate to VSS. The
  bench then finds lock at every corner with the extracted netlist.

Open items
----------

* The area is 101,951 um2 against the 0.08 mm2 budget of the whole IP. The capacitors alone hold
  about 58,200 um2 of MIM, and the 26.9 mm of filter rsil sets the width of the rows.
* The filter group names follow the schematic of this writing. The script skips a table name that
  is gone and lists every schematic device it does not place, so a renamed device shows up at once.
