Design review
=============

This table holds the findings on the design of the PSR enhancer and its primitive library. Each finding is given with the case that makes it fail, its severity, the fix or the reason for none, and the test or run that covers it. Findings R1 to R9 come from "Design review of the plan", and S1 comes from a second reading of "AndRailKit architecture". A case that breaks a binding row of the specification is rated high. Step numbers refer to section "Order of work" of "AndRailKit architecture". The project is at step 1, so a finding whose test belongs to a later step is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 17 26 7 24 21

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gate current of the filter capacitor and of M7 flows through the pseudo-resistor string and shifts the filtered node, which sets the dropout.
     - At tt and 27 C a 900 um2 thin-oxide MOS capacitor leaks 9 to 78 nA at 0.65 V, while one 0.32/1 pseudo-resistor unit passes 1.4 pA at -20 C and 160 pA at 80 C. The filtered node fell from 0.75 V to 0.14 V in an operating point. With a capacitor that does not leak, the gate current of M7 alone still lifts the node by 75 mV at 27 C and by more than 100 mV at -20 C.
     - high
     - MC is a cap_cmim and M7 has a small gate area. The sizing code budgets the gate current times the string resistance at -20 C against the dropout, while the string still gives the filter corner needed at 80 C.
     - Not covered yet. The budget comes with the sizing code in step 2. The dc bench of step 3 prints filter_offset_mv at each corner under a bound set by the project, and the goal dropout_hand_vs_op compares the sizing code with the operating point.
   * - R2
     - The headroom of the pass device and the level shifter had no budget, and a pass device at a quarter of its width would not trip the undersized pass faults.
     - At ss, -20 C and 500 uA, M8 needs 0.52 V and M9 needs 0.44 V. That leaves 0.23 V for a cascode sink that needs 0.38 V. At tt an M8 of a quarter width still regulates and answers the step faster, so neither the dropout row nor the undershoot row fails.
     - high
     - The sizing code computes the headroom at each corner. The faults use the width named by the sizing code, which is half of the least width that carries 500 uA within the dropout limit at ss and -20 C.
     - Not covered yet. The sizing tests and report come with step 2. The faults undersized_pass_dropout and undersized_pass_step come with step 4 and are tried on the schematic first.
   * - R3
     - The leakage of M8 at ff and 80 C can exceed the control current at no load.
     - An M8 of 1000 um at L = 0.13 um leaks 0.9 uA at VSG = 0 against a bias of about 0.2 uA. VOUT rises to VDD and the PSR at 0 uA reads close to 0 dB.
     - high
     - The width of M8 is bounded from below by the load at ss and -20 C and from above by the leakage at ff and 80 C. L8 may be longer than minimum (0.26 nA/um at 0.3 um). The quiescent current is summed branch by branch, each at its highest-current corner.
     - Not covered yet. The sizing tests come with step 2, and the psr_1k and iq rows at 0 uA and ff_hot come with the benches of step 3.
   * - R4
     - A self-biased source has a zero-current solution, and removing the bias start-up need not stop the block from starting.
     - C1 is open at DC, so an operating point may settle at zero current. A low-voltage beta multiplier without start-up devices reached full current within the 10 us ramp at each corner tried, so a fault that removes them may catch nothing. A load resistor for a load current of zero has no finite value.
     - high
     - Each .op is steered by a .nodeset on a bias net labelled in the top cell, and the dc bench prints ibias_ua, which a row of the project bounds from below. The start-up target is the steered operating point, and the startup run at zero load has no load resistor. The fault no_filter_startup removes the pulse device of the filter start-up. The fault no_bias_startup removes M20 and M21 and is aimed at the bias turn-on row of the project.
     - Not covered yet. The dc bench and its ibias_ua row come with step 3, and the faults no_filter_startup and no_bias_startup with step 4. If the bias starts without M20 and M21, the miss is entered in the pending list.
   * - R5
     - No row failed on an unstable loop.
     - At ff, 0 uA and 50 pF, gm8 is close to 30 uS and places the output pole near 95 kHz, five times lower than with the 10 pF load of the reference paper. The PSR from .ac still passes while the loop rings.
     - high
     - The locked binding row phase_margin holds loop.pm_deg at 45 degrees or more at 0, 50 and 500 uA and at each corner. The step bench prints ringing_mv after the load release.
     - Not covered yet. The loop bench comes with step 3 and the step bench with step 4. The loop bench needs the probe of S1 to measure the control loop on the extracted cell.
   * - R6
     - The layout check compared the layout with the floorplan that drew it.
     - A floorplan edit from "DAABBAAD" to "AABBAA" drops the dummies together with the declaration that asked for them, and the check still passes.
     - medium
     - The check keeps a separate table of the device groups that must stand inside a ring, and a separate rule that each finger row and rppd string ends in dummies. It finds gates, rings and dummies in the built GDS.
     - Not covered yet. The layout check, its tests on a ring with a gap, on a missing dummy and on a complete layout, and the faults guard_ring_gap and missing_dummy come with step 6.
   * - R7
     - The pending list could block each release, and it left out one item of the brief.
     - A stretch row that is not met, or the row of the next release, would stay on the list for good. The project's script for LU.b and wide-line spacing stood in neither the plan nor the list.
     - medium
     - A stretch row leaves the list once its bench measures it, and the next-release row was taken out. The item brief:check:own_rules was added, and the script is part of the plan (section "Block layout").
     - The pending list, which holds brief:check:own_rules and no next-release row. The stretch rows leave it when their benches come in step 9, and the rule script comes with step 6.
   * - R8
     - A layout fault can be caught for the wrong reason or not at all.
     - One finger drawn 3% wider in a device of four or more fingers moves the merged width by less than 1%, which LVS accepts. A fault that asks only for "drc" or "lvs" is met by any DRC or LVS error.
     - medium
     - The width fault widens every finger of one device. Each fault names the narrowest item that signoff offers, and the report.json of each planted run is read once.
     - The four faults of step 1 in signoff/primitives.toml, each aimed at one lvs or drc item, and their planted runs in the table below. Faults of later steps are not covered yet.
   * - R9
     - Faults landed after their parts, and some steps were larger than one issue.
     - The mirror and the rings come in step 1, but their faults came only in step 5. Steps 3 and 5 each held several issues of work.
     - low
     - The mirror, ring and LVS faults come with the first cells, and the steps were split into issues of about three hours.
     - The faults open_mirror_leg, guard_ring_cut_spacing, lvs_w_past_tolerance and lvs_swapped_ports are in signoff/primitives.toml with the sample cells, and the faults check of its run passed 4 of 4.
   * - S1
     - The loop-gain probe cannot be inserted in the extracted three-port cell.
     - The phase_margin row is judged on the extracted psr_enhancer, whose only ports are VDD, VOUT and VSS. The control loop runs from M7 through M9 and M8 and back to the source of M7 inside the cell, so at step 7 there is no wire to break. A probe at VOUT measures the output impedance against the load and not the control loop, and it can report a good margin for a poor loop.
     - high
     - Not built yet. With the loop bench of step 3, the gate net of M8 is labelled in the top cell, an AC current is injected into VOUT, and the return ratio of M8 is derived from the gate voltage and the gm of M8. The method is checked once against a broken loop on the schematic.
     - Not covered yet (loop bench, step 3).

Planted faults
--------------

Each fault is planted by signoff in a copy of the project and must turn one passing item into a failing one. The faults below come with the first cells in step 1. The last column is what the report.json of each planted run held, read once after the run of ``make all`` in which the faults check passed 4 of 4. A planted run runs only the check that the fault aims at.

.. list-table::
   :header-rows: 1
   :widths: 18 28 20 34

   * - Fault
     - Patch
     - Aimed at
     - What report.json of the planted run showed
   * - open_mirror_leg
     - The first drain strip of net OUT in every finger row loses its Via1 to the output track.
     - lvs:nmos_mirror_1to4
     - lvs failed on both cells and nothing else was run. In nmos_mirror_1to4 the layout has 3 sg13_lv_nmos against 2 and an unmatched net at (4.72, 0) with one source/drain, which is the cut strip. pmos_mirror_1to2 failed the same way at (1.72, 0).
   * - guard_ring_cut_spacing
     - The contacts of every guard ring are placed 0.14 um apart.
     - drc:nmos_mirror_1to4/Cnt.b
     - Only Cnt.b failed, with 238 places in nmos_mirror_1to4 and 104 in pmos_mirror_1to2, all on the ring. An earlier planted run also failed CntB.a1 and CntB.b2, because an off-grid contact centre was snapped edge by edge into a 0.165 um cut. That was fixed in the drawing code (row P8).
   * - lvs_w_past_tolerance
     - Every finger of device B (the output) gets 3% more diffusion, with its gate end cap lengthened to keep Gat.c.
     - lvs:nmos_mirror_1to4
     - lvs failed on the size of XM2 alone, W = 8 in the schematic and 8.24 in the layout, in both cells.
   * - lvs_swapped_ports
     - The drain and gate labels of M2 are swapped in the schematic of nmos_mirror_1to4.
     - lvs:nmos_mirror_1to4
     - lvs failed on nmos_mirror_1to4 at ports IN and OUT (a gate and a source/drain exchanged), and pmos_mirror_1to2 passed.

Findings while building step 1
------------------------------

These were found by the pytest suite and by the planted runs while the primitives were drawn. Each was fixed in the drawing code, and the listed test now passes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A sample cell with a bad parameter left its top cell, and the row cell for a bad ring kind, in the layout before the error was raised.
     - low
     - The sample builder runs the mirror's and the ring's checks before it creates a cell.
     - tests/test_samples.py, test_bad_parameter_draws_nothing
   * - P2
     - A pattern of dummies only ("DD") was drawn as a row with no device.
     - low
     - check_row refuses a pattern with zero device fingers.
     - tests/test_fingers.py, test_pattern_without_device_fingers_draws_nothing
   * - P3
     - The least width of 0.30 um (Cnt.a + 2 Cnt.c) was refused for a finger and a ring, because the floating-point sum is just above 0.30.
     - low
     - The limits are compared on the grid.
     - test_least_width_is_accepted in tests/test_fingers.py and tests/test_rings.py
   * - P4
     - An off-grid ring width was drawn snapped while the returned ring and port kept the unsnapped edge.
     - medium
     - Off-grid widths and clearances are refused.
     - tests/test_rings.py, test_off_grid_width_is_refused_or_reported_as_drawn
   * - P5
     - The ring's inner edge was rounded to the nearest grid point, so it could come 2.5 nm closer than the clearance asked for.
     - low
     - The inner edge is rounded away from the ringed box.
     - tests/test_rings.py, test_off_grid_around_keeps_its_clearance
   * - P6
     - A numpy integer ratio was refused as no whole number.
     - low
     - Any integral or real number type is accepted.
     - tests/test_mirror.py, test_numpy_integer_ratio
   * - P7
     - A ratio of inf or nan raised an error that did not name the ratio.
     - low
     - The ratio is checked for a finite number first.
     - tests/test_mirror.py, test_ratio_that_is_no_number
   * - P8
     - A square cut at an off-grid centre was snapped edge by edge and could come out 0.165 um wide, which the DRC deck reads as a contact bar (CntB.a1, CntB.b2).
     - medium
     - The corner is snapped and the size kept.
     - tests/test_tech.py, test_square_keeps_its_size_off_grid
