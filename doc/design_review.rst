Design review
=============

This table holds the findings on the design of the PSR enhancer and its primitive library. Each finding is given with the case that makes it fail, its severity, the fix or the reason for none, and the test or run that covers it. Findings R1 to R9 come from "Design review of the plan", and S1 comes from a second reading of "AndRailKit architecture". A case that breaks a binding row of the specification is rated high. Step numbers refer to section "Order of work" of "AndRailKit architecture". The project is at step 2 (the sizing code), so a finding whose test belongs to a later step is not covered yet. Figures quoted from runs/sizing.md come from the run of ``make sizing`` named at its head.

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
     - The filter offset and filter corner budgets of the sizing code, held at all nine corners by tests/test_sizing_run.py (test_every_budget_is_met_with_the_committed_table) and shown in runs/sizing.md; the string and corner are checked against an .ac sweep and the thick-oxide gate current against the models in tests/test_sizing_probe.py. The step went further than the plan: M7 and the switches M29 to M33 are sg13_hv_pmos, and the string and switches share one n-well on VC1 (row Z1). Not covered yet: the dc bench of step 3 with filter_offset_mv, and the goal dropout_hand_vs_op.
   * - R2
     - The headroom of the pass device and the level shifter had no budget, and a pass device at a quarter of its width would not trip the undersized pass faults.
     - At ss, -20 C and 500 uA, M8 needs 0.52 V and M9 needs 0.44 V. That leaves 0.23 V for a cascode sink that needs 0.38 V. At tt an M8 of a quarter width still regulates and answers the step faster, so neither the dropout row nor the undershoot row fails.
     - high
     - The sizing code computes the headroom at each corner. The faults use the width named by the sizing code, which is half of the least width that carries 500 uA within the dropout limit at ss and -20 C.
     - The pass headroom budget at all nine corners (tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; runs/sizing.md, thinnest at ss_cold), and the fault width of 30 fingers (150 um, half of the 303 um that carries 500 uA within 150 mV at ss_cold) in xschem/psr_enhancer_sizes.spice, which test_the_fault_width_of_m8_fails_its_width_budget_at_ss_cold shows failing the width budget. Not covered yet: the faults undersized_pass_dropout and undersized_pass_step of step 4.
   * - R3
     - The leakage of M8 at ff and 80 C can exceed the control current at no load.
     - An M8 of 1000 um at L = 0.13 um leaks 0.9 uA at VSG = 0 against a bias of about 0.2 uA. VOUT rises to VDD and the PSR at 0 uA reads close to 0 dB.
     - high
     - The width of M8 is bounded from below by the load at ss and -20 C and from above by the leakage at ff and 80 C. L8 may be longer than minimum (0.26 nA/um at 0.3 um). The quiescent current is summed branch by branch, each at its highest-current corner.
     - The M8 least and greatest width budgets and the quiescent-current table by branch at all nine corners (tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_budgets.py for each bound just inside and past, and in both orders). In runs/sizing.md L8 is 0.3 um, taken from a sweep of 0.2 to 0.35 um as the shortest length whose width window spans a factor of 1.5 (at 0.2 um the window was 345 to 359 um), and M8 is 440 um between 344 um (ss_cold) and 555 um (ff_hot). Not covered yet: the psr_1k and iq rows at 0 uA and ff_hot of step 3.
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

Findings while writing the sizing code (step 2)
-----------------------------------------------

These were found by the sizing code's probes, by its tests and by reading its figures. Figures are from runs/sizing.md unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - With the plan's all-lv devices the filter offset budget fails at every corner. An lv M7 draws so much gate current that its offset against the string reaches 2.4e6 mV at ss_cold (the node would sit far from VC1), lv switches across the units give 2.2e4 mV at fs_cold, and hv switches in their own n-well on VDD give 9.6 mV at ss_hot from their junction leakage, against the project's 5 mV.
     - high
     - M7 and the switches M29 to M33 are sg13_hv_pmos, whose 7 nm oxide the kit models with no gate current; the replicas M1, M2, M4, M5, M6 and M10 are hv as well, so that equations 9 and 14 compare like devices. The pseudo-resistor units and the switches share one n-well on VC1, so their junctions conduct only towards VC1, in parallel with the string. This departs from the plan's sentence that every transistor is lv.
     - runs/sizing.md, section "What the filter offset rests on"; tests/test_sizing_probe.py, test_thick_oxide_gates_carry_no_current_in_the_kit_models
   * - Z2
     - The string's resistance spans about four decades, from 13 GOhm at ff_hot to 1.2e5 GOhm at ss_cold. At ss_cold a current of 0.04 fA into the filter node would use up the 5 mV offset budget, far below anything the kit models (cap_cmim dielectric and surface leakage are not modelled), so there the filter node is set by leakages that no probe sees, and it settles in minutes.
     - medium
     - None in this step: the filter corner needs the resistance only at 80 C. The report prints the injection that would use up the budget at each corner. The dc and startup benches of step 3 see only modelled currents as well; a filter with less spread is a candidate for a later issue.
     - runs/sizing.md, column "injection for 5 mV"; not covered by a gate
   * - Z3
     - The lv NMOS sinks have a large output conductance in weak inversion: the drain sweep of a 10/4 um device at 20 nA gives lambda near 0.5 /V, and of M11 (2/4 um) at 0.5 uA 0.36 /V, so its saturation knee by the 95 % rule lies at 113 to 136 mV instead of 3 VT.
     - low
     - The headroom budget uses the knee that the probe finds, so it counts the larger voltage. Step 3 checks the cascodes' output resistance in the operating point.
     - tests/test_sizing_probe.py, test_vdsat_in_weak_inversion_is_three_thermal_voltages (on a PMOS, with the NMOS figures in its comment)
   * - Z4
     - A probe given a corner by name instead of a corner of the locked file crashed with an AttributeError that named no corner.
     - low
     - Every probe checks its corner first.
     - tests/test_sizing_inputs.py, test_an_unknown_corner_fails and test_a_corner_given_by_name_fails_in_every_probe
   * - Z5
     - The quiescent-current table checked only the highest current of a branch, so a nan at a later corner could be passed over by max.
     - low
     - Every corner's current is checked before the highest is taken.
     - tests/test_sizing_budgets.py, test_iq_table_rejects_a_branch_with_no_current
   * - Z6
     - The pass headroom is the thinnest budget: 16 mV at ss_cold, where M8, M9 and the cascode sink of M7 together take nearly all of VDD.
     - medium
     - None yet: the budget holds at every corner with the first sizes. Step 3's operating point at ss_cold confirms or refutes it.
     - tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table
   * - Z7
     - Equation 9 overstates the bias current by a factor of 1.09 to 1.85 over the corners (0.69 against 0.51 uA at tt), so M3 sized on it gave 0.31 uA instead of 0.5 uA at tt. It puts VSG1 at M1's threshold and leaves out the VSD3/2 of equation 8 from M3's overdrive.
     - medium
     - The bias current is a simulation of the bias core with its branch currents held equal; M3 is sized on it, and equation 9 is printed beside it. Equation 8 with the core's own voltages agrees within 9 %.
     - tests/test_sizing_probe.py, test_bias_core_against_equation_8_with_its_own_voltages; runs/sizing.md, column "I_B eq 9"
   * - Z8
     - M8 sized on the dropout limit (500 uA at VSD = 150 mV) left the pass headroom at -3.9 mV at ss_cold: the clamp holds the dropout at 90 mV there, so M8 works at 90 mV and needs more gate voltage than M9 and the sink of M7 leave it, and the loop would stop regulating.
     - high
     - M8's least width is taken at the clamp's own dropout at each corner with the gate voltage left to it; the fault width stays on the dropout limit, as finding R2 asks. L8 is swept (0.2 to 0.35 um) so that the leakage bound leaves room.
     - tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_budgets.py, the pass_length tests
