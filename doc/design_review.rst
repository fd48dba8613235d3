Design review
=============

This table holds the findings on the design of the PSR enhancer and its primitive library. Each finding is given with the case that makes it fail, its severity, the fix or the reason for none, and the test or run that covers it. Findings R1 to R17, R19 and R20 come from "Design review of the plan" and its later sections, and S1 from a second reading of "AndRailKit architecture". A case that breaks a binding row of the specification is rated high. Step numbers refer to section "Order of work" of "AndRailKit architecture". The project is at step 6 (the block's schematic with its dc and sizing benches, judged on the schematic), so a finding whose test belongs to a later step is not covered yet. Step 4 changed sizes, tied M3's well to VDD and left M19 out, which is one of the two bias cores that "AndRailKit architecture" already allows, so it took no design review of its own. Step 5 added the load-step path, which the plan leaves to this step, and its design review is in section "Review of the loop change (step 5)". Figures quoted from runs/sizing.md come from the run of ``make sizing`` named at its head.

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
     - The filter offset and filter corner budgets of the sizing code, held at all nine corners by tests/test_sizing_run.py (test_every_budget_is_met_with_the_committed_table) and shown in runs/sizing.md; the string and corner are checked against an .ac sweep and the thick-oxide gate current against the models in tests/test_sizing_probe.py. M7 is an sg13_hv_pmos, the precharge pair M29 and M30 is thick oxide, and the string and M30 share one n-well on VC1 (rows Z1 and R20). Not covered yet: the dc bench of step 6 with filter_offset_mv, and the goal dropout_hand_vs_op.
   * - R2
     - The headroom of the pass device and the level shifter had no budget, and a pass device at a quarter of its width would not trip the undersized pass faults.
     - At ss, -20 C and 500 uA, M8 needs 0.52 V and M9 needs 0.44 V. That leaves 0.23 V for a cascode sink that needs 0.38 V. At tt an M8 of a quarter width still regulates and answers the step faster, so neither the dropout row nor the undershoot row fails.
     - high
     - The sizing code computes the headroom at each corner. The faults use the width named by the sizing code, which is half of the least width that carries 500 uA within the dropout limit at ss and -20 C.
     - The pass headroom budget at all nine corners (tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; runs/sizing.md, thinnest at ss_cold), and the fault width of 8 fingers (40 um, half of the 84.6 um that carries 500 uA within 150 mV at ss_cold, run of f0ad925) in xschem/psr_enhancer_sizes.spice, which test_the_fault_width_of_m8_fails_its_width_budget_at_ss_cold shows failing the width budget and test_the_fault_width_of_m8_cannot_carry_the_load_at_ss_cold shows leaving the loop without gate drive. Not covered yet: the faults undersized_pass_dropout (step 6) and undersized_pass_step (step 8).
   * - R3
     - The leakage of M8 at ff and 80 C can exceed the control current at no load.
     - An M8 of 1000 um at L = 0.13 um leaks 0.9 uA at VSG = 0 against a bias of about 0.2 uA. VOUT rises to VDD and the PSR at 0 uA reads close to 0 dB.
     - high
     - The width of M8 is bounded from below by the load at ss and -20 C and from above by the leakage at ff and 80 C. L8 may be longer than minimum (0.26 nA/um at 0.3 um). The quiescent current is summed branch by branch, each at its highest-current corner.
     - The M8 least and greatest width budgets and the quiescent-current table by branch at all nine corners (tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_budgets.py for each bound just inside and past, and in both orders). In runs/sizing.md L8 is 0.2 um, the shortest length of a sweep of 0.2 to 0.35 um whose width window spans a factor of 1.5, and M8 is 215 um between 98 um (ss_cold) and 466 um (ff_hot); the window widened when the headroom took the sinks' simulated knee (row Z9). Not covered yet: the iq row at 0 uA and ff_hot (step 6) and the psr_1k row there (step 7).
   * - R4
     - A self-biased source has a zero-current solution, and removing the bias start-up need not stop the block from starting.
     - C1 is open at DC, so an operating point may settle at zero current. A low-voltage beta multiplier without start-up devices reached full current within the 10 us ramp at each corner tried, so a fault that removes them may catch nothing. A load resistor for a load current of zero has no finite value.
     - high
     - Each .op is steered by a .nodeset on a bias net labelled in the top cell, and the dc bench prints ibias_ua, which a row of the project bounds from below. The start-up target is the steered operating point, and the startup run at zero load has no load resistor. The fault no_filter_startup removes the pulse device of the filter start-up. The fault no_bias_startup removes M20 and M21 and is aimed at the bias turn-on row of the project.
     - Not covered yet. The dc bench and its ibias_ua row come with step 6, and the faults no_filter_startup and no_bias_startup with step 8. If the bias starts without M20 and M21, the miss is entered in the pending list.
   * - R5
     - No row failed on an unstable loop.
     - At ff, 0 uA and 50 pF, gm8 is close to 30 uS and places the output pole near 95 kHz, five times lower than with the 10 pF load of the reference paper. The PSR from .ac still passes while the loop rings.
     - high
     - The locked binding row phase_margin holds loop.pm_deg at 45 degrees or more at 0, 50 and 500 uA and at each corner. The step bench prints ringing_mv after the load release.
     - Not covered yet. The loop bench comes with step 7 and the step bench with step 8. The loop bench needs the probe of S1 to measure the control loop on the extracted cell.
   * - R6
     - The layout check compared the layout with the floorplan that drew it.
     - A floorplan edit from "DAABBAAD" to "AABBAA" drops the dummies together with the declaration that asked for them, and the check still passes.
     - medium
     - The check keeps a separate table of the device groups that must stand inside a ring, and a separate rule that each finger row and rppd string ends in dummies. It finds gates, rings and dummies in the built GDS.
     - Not covered yet. The layout check, its tests on a ring with a gap, on a missing dummy and on a complete layout, and the faults guard_ring_gap and missing_dummy come with step 10.
   * - R7
     - The pending list could block each release, and it left out one item of the brief.
     - A stretch row that is not met, or the row of the next release, would stay on the list for good. The project's script for LU.b and wide-line spacing stood in neither the plan nor the list.
     - medium
     - A stretch row leaves the list once its bench measures it, and the next-release row was taken out. The item brief:check:own_rules was added, and the script is part of the plan (section "Block layout").
     - The pending list, which holds brief:check:own_rules and no next-release row. The stretch rows leave it when their benches measure them (steps 7, 8 and 13), and the rule script comes with step 10.
   * - R8
     - A layout fault can be caught for the wrong reason or not at all.
     - One finger drawn 3% wider in a device of four or more fingers moves the merged width by less than 1%, which LVS accepts. A fault that asks only for "drc" or "lvs" is met by any DRC or LVS error.
     - medium
     - The width fault widens every finger of one device. Each fault names the narrowest item that signoff offers, and the report.json of each planted run is read once.
     - The four faults of step 1 in signoff/primitives.toml, each aimed at one lvs or drc item, and their planted runs in the table below. Faults of later steps are not covered yet.
   * - R9
     - Faults landed after their parts, and some steps were larger than one issue.
     - In the plan as first written, the mirror and the rings came in step 1 but their faults only in step 5, and steps 3 and 5 each held several issues of work.
     - low
     - The mirror, ring and LVS faults come with the first cells, and the steps were split into issues of about three hours.
     - The faults open_mirror_leg, guard_ring_cut_spacing, lvs_w_past_tolerance and lvs_swapped_ports are in signoff/primitives.toml with the sample cells, and the faults check of its run passed 4 of 4.
   * - R10
     - The filter start-up switches of the first table cannot charge MC, because an hv PMOS pulled to 0 V sees only VC1 as its VSG.
     - M29 to M33 were sg13_hv_pmos of 0.3 / 0.45 um, one across each pseudo-resistor unit, gates at 0 V. VC1 is 0.45 V at ss_cold and 0.74 V at ff_hot. In the review five such switches held on for 50 us brought VC2 from 0 V to only 0.002 V at ss_cold and 0.28 V at tt, so the startup row would fail at six of nine corners and the fault no_filter_startup could not be caught. The sizing code's own deck with the same five switches and a 20 us pulse leaves VC2 518 mV below VC1 at sf_cold, 510 mV at ss_hot and 492 mV at tt.
     - high
     - One precharge pair from VC1 to VC2 replaces the five switches: M29, an sg13_hv_nmos of 0.45 / 0.45 um with its gate at VDD during the pulse, and M30, an sg13_hv_pmos of 1 / 0.45 um with its gate at 0 V, in the string's n-well on VC1. The NMOS conducts where VC1 is low (cold corners) and the PMOS where it is high (hot corners, fast PMOS). The switch conduction budget simulates the string, the pair and MC with VC1 driven by the M5 over M6 composite, MC empty at the start, and the pulse that the start-up of step 8 must deliver: gates at VDD and 0 V for at least 20 us after VDD has reached 1.2 V, then off within 1 ns. VC1 minus VC2 1 us after the pulse must stay within 2.5 mV at every corner. The worst is 0.118 mV at ff_hot, where VC2 ends above VC1 by the charge M30 injects.
     - runs/sizing.md, section "Filter node"; tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table and test_the_first_five_pmos_switches_leave_vc2_near_ground_at_ss_cold; tests/test_sizing_probe.py, test_settling_of_the_precharge_against_on_conductance_over_mc (the tail against g / C within 30 %); tests/test_sizing_budgets.py and tests/test_sizing_run.py for the budget just past its limit in either sense and its worst corner in either order. Not covered yet: the pulse generator, the startup bench at every corner and the fault no_filter_startup (step 8).
   * - R11
     - The leakage bound on M8 starves M7 at no load: at ff_hot and 0 uA, M8's VSG is small, D7 sits high and M7 comes to the edge of saturation.
     - In the review the PSR at 1 kHz at ff_hot and 0 uA was -28.2 to -29.0 dB against the -30 dB row, and a 1 or 2 uA bleeder on VOUT gave only -31.2 and -31.6 dB with the real bias core. The core as drawn in the sizing code gave -29.95 dB there with the step-3 table (M7 and loop path -33.0 dB, D7 over VOUT 48), in the study run of runs/psr_study.md.
     - high
     - The PSR paths budget holds the core as drawn at -33 dB at every corner and at 0, 50 and 500 uA (R14). No bleeder is drawn. M9 at L = 2 um raises VSG9, so D7 sits lower at no load and M7 keeps more VSD, and MC at 52 by 52 um quiets M7's gate. The run of f0ad925 gives -34.33 dB at ff_hot and 0 uA, the worst of all 27 points, with D7 over VOUT 73.
     - Sizing budget "PSR paths" in runs/sizing.md (section "Core as drawn"); tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_core.py, test_each_core_budget_just_inside_and_just_past and test_psr_worst_is_the_highest_corner_and_load_in_either_order; runs/psr_study.md for each attempt. Not covered yet: psr_1k at 0 uA and ff_hot on the schematic and after extraction, and the phase margin at no load (R16, step 5).
   * - R12
     - M10 carries more than twice the bias current, because M5 works at a small VSD inside the M5 and M6 composite.
     - In the review M5 sat at a VSD of 59 mV and M10 mirrored 2.38 I_B (1.81 uA at ss_cold) where the sizing code counted 2 I_B. The sizing code's own mirror deck gives M10 2.13 to 2.15 times the clamp current against an aspect ratio of 1.72, with M5 at 56 to 67 mV; with the clamp's own sink current M10 carries 2.15 uA at ss_cold, 2.8 I_B.
     - medium
     - Every mirror current is simulated. M10 is read from the composite at a VSD of VSG8 at 500 uA and at no load. The NMOS mirrors M11 and M12, M13 and M14, and M15 and M16 are self-cascodes read from M17 and M18 carrying I_B, at the drain voltage that the clamp leaves each (D7, VC1, the gate of M1), solved together with the clamp; M19, a single device with its gate on VBN, was read at VDD (row Z15) until step 4 left it out (R13). The quiescent-current table, the headroom and M8's leakage bound use them. The branch sum rose from 4.61 to 5.74 uA at step 3; with the step-4 sizes and without M19 it is 5.03 uA (run of f0ad925). The core as drawn, with the bias core's mirror inside its loop, gives 5.06 uA at most (ss_cold).
     - runs/sizing.md, sections "Mirror currents" and "Quiescent current by branch"; tests/test_sizing_probe.py, test_m10_current_against_m5_at_the_two_drain_voltages (within 5 %, and above the nominal ratio by more than 10 %) and test_sink_mirror_against_the_ratio_of_composite_aspects (within 25 %); tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table. The bias core's own mirror inside its loop is in the core as drawn (R13); tests/test_sizing_core.py, test_core_quiescent_current_against_the_branch_sum (within 15 % at tt and 0 uA). Not covered yet: the dc bench's operating point at ss_cold (step 6).
   * - R13
     - M19 drawing its current out of M3's well forward-biases M3's source junction by far more than a limited injection.
     - With the table's M19 (0.15 / 8 um) on VBN, M3's well sat 0.65 to 0.84 V below its source in the review, the bias current was 1.11 to 2.23 uA instead of 0.36 to 0.76 uA, and Iq was 12.29 uA at tt and 16.41 uA at ff_cold against the 10 uA row. The models hold no parasitic vertical PNP, so a real part would lose more to the substrate. The sizing code's core with M19 at the step-4 sizes gives the same picture (runs/psr_study.md, last table: 619 to 820 mV of forward bias, Iq 7.0 to 14.7 uA).
     - high
     - M3's well is tied to VDD and M19 is left out of the device table (it stays in the code only as the paper's option, andrailkit.sizing.design.M19_OPTION). Bounding the forward bias well below turn-on was not taken: by the diode law each decade less current in M19 lowers the forward bias by about 60 mV, so bringing 0.745 V at tt down to 0.3 V would take about seven decades less current, where M19 would be set by leakage and not by VBN (an estimate, not simulated). The sizing code simulates the bias core as drawn in one netlist with the rest of the core, and the bias core budget holds its least I_B above 0.25 uA, half the 0.5 uA the first sizes were taken at. The run of f0ad925 gives 0.339 uA at sf_hot, the least of all corners.
     - Sizing budget "bias core" in runs/sizing.md; tests/test_sizing_core.py, test_the_well_of_m3_is_vdd_as_drawn, test_m19_is_needed_only_with_the_well_on_its_drain, test_bias_worst_is_the_least_current_in_either_order, test_each_core_budget_just_inside_and_just_past and test_core_bias_current_against_the_probe (within 10 % of the equal-current probe at tt); tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table. Not covered yet: the iq row and the bias figure of the dc bench at every corner (step 6).
   * - R14
     - The PSR at 1 kHz had almost no margin at full load, and M8 works below its saturation voltage there.
     - M3's well on VDD, step-3 table: -30.2 dB at ss_hot and -30.5 dB at ss_cold at 500 uA in the review. The core as drawn in the sizing code gave -29.22 dB at ss_hot and 500 uA (bias -39.1, sink -37.2, M7 and loop -40.5 dB) in the study run of runs/psr_study.md.
     - high
     - The PSR paths budget computes the whole core at every corner and at 0, 50 and 500 uA, prints the split and holds the sum at -33 dB, 3 dB inside the psr_1k row. The split showed that at full load the sink and the bias paths, not M8's saturation, were the largest, so the changes of R15 went there; M8 stays 210 um at L = 0.2 um. The run of f0ad925 gives -34.5 dB at ss_cold and -35.7 dB at ss_hot at 500 uA, where the M7 and loop path, which holds M8's share, is -42.7 and -42.6 dB.
     - Sizing budget "PSR paths" in runs/sizing.md; tests/test_sizing_core.py (a case just past the limit, the worst corner and load in either order, a missing figure and a PSR that is no number, and the sink path against the sink's conductance over gm7 at tt, within 25 %); tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table. Not covered yet: the psr_1k row of the ac bench at every corner and load (step 6).
   * - R15
     - The PSR at 1 kHz is set by the supply ripple of the bias current and by the sink's output resistance, not by the loop gain alone.
     - In the review VBN carried -35 to -36 dB of the ripple, flat to 100 kHz, because the bias current moved about 24 %/V with VDD, and the M12 over M11 sink let D7 move only 39 times VOUT; the best set found (an lv cascode on M7's drain, M12 and M14 at 16 / 4, MC 52 um, a 2 uA bleeder) reached -33.2 dB. The study run gives 24.2 %/V at ss_hot and 500 uA with the step-3 table, and 1.9 %/V with an ideal mirror in place of M15 and M16.
     - high
     - Chosen by the split, each attempt in runs/psr_study.md. The bias ripple came from M15 and M16, whose drain at the gate of M1 follows VDD, so M16 and M18 went from 2 / 1 to 8 / 4 um per finger at the same aspect (bias path from -39 to about -49 dB, 12.0 %/V at ss_hot). The sink's output resistance at D7 came next, so M12 and M14 went to 8 / 4 um fingers. M9 at L = 2 um then took the no-load point at ff_hot, and every NMOS mirror at twice the width put the sinks deeper in weak inversion to keep the headroom at ss_cold and 500 uA. MC at 52 by 52 um (1335 um2 more) took the VC2 path at ff_hot. No cascode, bleeder or new device was drawn. The run of f0ad925 meets the budget at every point (worst -34.33 dB at ff_hot and 0 uA), with a dropout of at most 105 mV and Iq of at most 5.06 uA in the core as drawn.
     - runs/psr_study.md (command and commit at its head); runs/sizing.md, section "Core as drawn"; tests/test_sizing_core.py, test_bias_path_against_the_supply_sensitivity_times_n_vt (S_I n VT within 25 % at tt and 500 uA), test_sink_path_against_the_sink_conductance_over_gm7 and test_vc2_path_against_the_filter_corner_at_ff_hot (fc / f within 25 % at 500 uA). Not covered yet: mismatch, which the 3 dB margin is left for.
   * - R16
     - The loop had no phase margin at no load with the 50 pF bench load.
     - In the review every compensation tried within about 2500 um2 of cap_cmim left 20 to 28 degrees at 0 uA, because M8 carries only M7's current there and gm8 comes close to gm7. In the sizing code's core without the bleeder and the load-step path, RM of 5 kOhm gave 50 degrees at tt and 0 uA and RM of 50 kOhm 39 degrees at tt and 500 uA (runs/loop_study.md).
     - high
     - A bleeder of 3.5 units of the M17 over M18 reference on VBN from VOUT (counted in Iq), RM of about 7 kOhm and CM of 3.2 pF from D7 to VOUT, and CC of 2.5 pF from VOUT into the source of M12. The phase margin budget (at least 50 degrees at every corner and at 0, 50 and 500 uA, from Tian's method at M8's gate) holds: the least is 51.4 degrees at ff_hot and 0 uA in runs/sizing.md.
     - Sizing budget "phase margin"; tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_loop.py (the return ratio against the hand solution of a two-stage loop and against an ngspice deck of it, the least margin of several crossings in either order, an unreadable loop, and the core's margin at tt and 50 uA against a loop broken with a replica load of M8's gate, within 3 degrees); tests/test_sizing_core.py for the budget just inside and just past. Not covered yet: the loop bench (step 7) and the extracted cell (step 11).
   * - R17
     - The undershoot is slew-limited by the sub-microampere sink of M7.
     - In the review the undershoot for 0 to 500 uA in 1 us was 77 to 175 mV. In the sizing code's core without the load-step path it is 78.5 mV at tt and 111 mV at ss_hot with RM of 5 kOhm (runs/loop_study.md).
     - high
     - A load-step path (MD1 to MD6, CH, MF1 to MF7, CK) that pulls D7 down into a bucket when a replica of M7 carries less than a held share of its own current; no static current beyond the replica (0.24 to 0.68 uA) and the inverter's leakage (98 nA at ff_hot). The undershoot budget (at most 50 mV at every corner) is a listed miss: 32.7 to 47.1 mV at seven corners, 53.9 mV at fs_hot and 65.0 mV at ss_hot, beyond the undershoot row there (rows L1 and Z20).
     - Sizing budget "undershoot" and the listed miss in andrailkit/sizing/listed_misses.toml; tests/test_sizing_step.py (the step figures of known waveforms, a garbled run, the deck against an RC load by hand, the budget just inside and past in either order); psr_enhancer:spec:undershoot stays in signoff/pending. Not covered yet: the step bench (step 8), mismatch.
   * - R19
     - ``make sizing-check`` gates CI, but a budget may be out of reach.
     - ``--check`` exited 1 on any unmet budget and pytest asserted 0, while the review found budgets of later steps (the undershoot at ff_hot, best 71.4 to 82.7 mV against 50 mV) that no studied set reaches.
     - medium
     - A committed list of listed misses (andrailkit/sizing/listed_misses.toml), each with its best figure, the specification row it keeps open and at least three attempts. ``--check`` prints the listed misses, fails on any miss that is not listed and fails on a listed budget that is now met or that names no budget. The list is empty at f0ad925, where every budget is met.
     - tests/test_sizing_misses.py: test_an_unlisted_miss_fails, test_a_listed_miss_is_printed_and_passes, test_a_listed_budget_now_met_fails, test_a_listed_name_with_no_budget_fails, the limit just inside and just past on either side, and a missing, garbled or short list that fails.
   * - R20
     - hv NMOS switches on the string break the offset budget at ss_cold through their junction leakage to VSS, and narrow ones charge MC too slowly.
     - In the review an hv NMOS leaked about 0.047 fA per um of junction to VSS at ss_cold, where 0.042 fA into VC2 uses the 5 mV budget; five switches of 1 um gave about 28 mV, and five of 0.18 um in series took about 53 us to charge MC. In the sizing code's sweep of M29 alone, 0.3 um leaves 2.70 mV on VC2 after the 20 us pulse at ss_cold (3.92 mV in all), and 1 um puts 4.58 mV of offset on VC2.
     - high
     - The fewest junctions sit on the string: of the pair, only M29's drain lies on VC2 outside the string's n-well. M29's width is taken from a sweep (0.3 to 1 um) where the worst filter offset over all corners, leakage offset plus the precharge residual, is least among the widths whose precharge still closes with 30 % less clamp current (row Z13). That was 0.45 um at step 3 (1.98 mV at ss_cold); with MC at 52 um (R15) it is 0.8 um, with 3.76 mV at ss_cold (run of f0ad925). The residual is charged to the 5 mV offset budget and not to the 5 % start-up window, because it decays with the string's time constant. The string's n-well stays on VC1: M30 in a well of its own on VDD would add its junction current and give 15 mV at ss_hot.
     - runs/sizing.md, sections "Width of M29" and "What the filter offset and the precharge rest on"; tests/test_sizing_run.py, test_every_budget_is_met_with_the_committed_table; tests/test_sizing_budgets.py, test_switch_width_takes_the_least_worst_offset_in_either_order and test_total_offset_adds_the_residual_of_either_sign.
   * - S1
     - The loop-gain probe cannot be inserted in the extracted three-port cell.
     - The phase_margin row is judged on the extracted psr_enhancer, whose only ports are VDD, VOUT and VSS. The control loop runs from M7 through M9 and M8 and back to the source of M7 inside the cell, so at step 11 there is no wire to break. A probe at VOUT measures the output impedance against the load and not the control loop, and it can report a good margin for a poor loop.
     - high
     - Not built yet. With the loop bench of step 7, the gate net of M8 is labelled in the top cell, an AC current is injected into VOUT, and the return ratio of M8 is derived from the gate voltage and the gm of M8. The method is checked once against a broken loop on the schematic.
     - Not covered yet (loop bench, step 7).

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

Findings from a draw of random mirror sizes (step 1)
----------------------------------------------------

A draw of 15 random mirror sizes, each run through signoff's DRC in a scratch configuration, left 7 cells with DRC errors while LVS passed on all. The three causes below were reduced to their smallest cases on 1:1 ringed mirrors with 2 diode fingers. Each smallest case, and the same size for sg13_lv_pmos in an n-well ring, is now a sample cell whose DRC and LVS signoff runs in CI; each failed its named rule when drawn by the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P9
     - Cnt.b: sg13_lv_nmos, W 0.645 um, L 0.24 um left two diffusion contacts 0.175 um apart (W 0.65 um passed). With W an odd number of grid steps the contact column's centre falls between grid points, and each contact's corner was rounded on its own to the nearest point with ties to even, so neighbours could round in opposite directions.
     - medium
     - The lowest contact of a column is placed by rounding down once, and the others follow at the exact pitch. A square's corner is always rounded down, and the canvas refuses a box with an edge off the 5 nm grid, so a coordinate rounded edge by edge raises instead of drawing. Guard ring contacts are placed in whole grid steps as well.
     - Sample cells nmos_mirror_w0p645_l0p24 and pmos_mirror_w0p645_l0p24; tests/test_tech.py, test_box_off_the_grid_is_refused; tests/test_rings.py, test_side_positions_are_on_the_grid_and_even
   * - P10
     - M2.c1: sg13_lv_nmos, W 0.30 um, L 0.515 um left 0.045 um of Metal2 beyond a gate's Via1 (L 0.51 um passed). With L an odd number of grid steps the gate's middle lies between grid points; the via was rounded from that middle while the end of its Metal2 track was rounded separately from the same middle plus the endcap.
     - medium
     - The gate contact, its poly head, pad and via are centred on the grid point just left of the gate's middle, and the track ends are taken from that point.
     - Sample cells nmos_mirror_w0p30_l0p515 and pmos_mirror_w0p30_l0p515; tests/test_fingers.py, test_odd_grid_and_short_sizes_draw
   * - P11
     - M1.b: sg13_lv_nmos, W 1.0 um, L 0.18 um had 16 Metal1 spaces of 0.175 um, and every L from 0.13 to 0.23 um failed (0.24 um passed). The gate contact sat 0.25 um above the diffusion, which puts the bottom of its 0.31 um Metal1 pad 0.175 um above the top of the strips' Metal1. At L of 0.24 um and more the two are far enough apart sideways that the corner-to-corner space is 0.18 um or more.
     - medium
     - The gate contact sits M1.b + pad / 2 - Cnt.a / 2 = 0.255 um above the diffusion, so the pad clears the strips' Metal1 by M1.b at any L.
     - Sample cells nmos_mirror_w1p00_l0p18 and pmos_mirror_w1p00_l0p18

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
     - With the plan's all-lv devices the filter offset budget fails at every corner. An lv M7 draws so much gate current that its offset against the string reaches 2.4e6 mV at ss_cold (the node would sit far from VC1), lv switches across the units give 2.2e4 mV at fs_cold, and hv switches in their own n-well on VDD give 9.6 mV at ss_hot from their junction leakage, against the project's 5 mV (these three figures are from runs/sizing.md as made at commit 167100f, with the five switches of step 2).
     - high
     - M7 and the switches M29 to M33 are sg13_hv_pmos, whose 7 nm oxide the kit models with no gate current; the replicas M1, M2, M4, M5, M6 and M10 are hv as well, so that equations 9 and 14 compare like devices. The pseudo-resistor units and the switches share one n-well on VC1, so their junctions conduct only towards VC1, in parallel with the string. This departs from the plan's sentence that every transistor is lv. Since step 3 the five switches are replaced by the thick-oxide precharge pair M29 (sg13_hv_nmos, in the substrate) and M30 (sg13_hv_pmos, in the string's n-well on VC1), row R10; with lv devices in their place the offset is 1.97e4 mV at fs_cold, and with M30 in a well of its own on VDD 15 mV at ss_hot.
     - runs/sizing.md, section "What the filter offset and the precharge rest on"; tests/test_sizing_probe.py, test_thick_oxide_gates_carry_no_current_in_the_kit_models
   * - Z2
     - The string's resistance spans about four decades, from 13 GOhm at ff_hot to 1.2e5 GOhm at ss_cold. At ss_cold a current of 0.04 fA into the filter node would use up the 5 mV offset budget, far below anything the kit models (cap_cmim dielectric and surface leakage are not modelled), so there the filter node is set by leakages that no probe sees, and it settles in minutes.
     - medium
     - None in this step: the filter corner needs the resistance only at 80 C. The report prints the injection that would use up the budget at each corner. The dc and startup benches of steps 6 and 8 see only modelled currents as well; a filter with less spread is a candidate for a later issue.
     - runs/sizing.md, column "injection for 5 mV"; not covered by a gate
   * - Z3
     - The lv NMOS sinks have a large output conductance in weak inversion: the drain sweep of a 10/4 um device at 20 nA gives lambda near 0.5 /V, and of M11 (2/4 um) at 0.5 uA 0.36 /V, so its saturation knee by the 95 % rule lies at 113 to 136 mV instead of 3 VT.
     - low
     - The headroom budget uses the knee that the probe finds, so it counts the larger voltage. Since step 3 the knee is that of the whole self-cascode sink from its own drain sweep (row Z9): 111 to 138 mV, with lambda 0.10 to 0.13 /V at 0.6 V. What the sinks' output resistance does to the PSR at 1 kHz belongs to step 4.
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

Findings while adding the switch budget and the mirror currents (step 3)
------------------------------------------------------------------------

These were found by the sizing code's decks and tests at step 3. Figures are from runs/sizing.md unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z9
     - The first headroom budget added the saturation voltages of M11 and M12 as if the cascode had a gate bias of its own, which no branch of the device table provides. With every NMOS mirror drawn as a self-cascode on one net VBN (the net on which the studies of the reference deck put the cascode of M7's drain), the sink's own knee is 111 to 138 mV, so the headroom at ss_cold rose from 16 mV to 79 mV and M8's least width fell from 344 um to 98 um. The sizing code then took L8 = 0.2 um and M8 = 215 um, and the fault width fell to 7 fingers (35 um).
     - medium
     - The sinks are self-cascodes with no extra bias branch, and the headroom uses the knee of the simulated mirror. The smaller M8 moves the loop's poles, which steps 4 and 5 size against the psr_1k and phase_margin rows.
     - runs/sizing.md, column "sink knee mV"; tests/test_sizing_probe.py, test_knee_of_an_ideal_weak_inversion_curve and test_knee_refuses_a_curve_it_cannot_read
   * - Z10
     - Two runs of the same deck at once shared one folder, and one removed the other's files: ``make sizing`` stopped with a FileNotFoundError in the sweep of M29's width, where M7's gate-current deck is the same for every candidate.
     - low
     - Every ngspice run has a folder of its own (process and run number in its name), removed after a good run and kept after a failed one.
     - tests/test_sizing_inputs.py, test_the_same_deck_twice_at_once_runs_in_two_folders
   * - Z11
     - With M8 at the fault width, VSG8 and VSG9 at 500 uA add up to more than VDD at ss_cold, and the evaluation stopped on a ValueError about M7's drain voltage that did not name the cause.
     - low
     - The clamp raises a SizingError that names VSG8 + VSG9 against VDD; the fault's width budget is judged against the bounds of the committed design.
     - tests/test_sizing_run.py, test_the_fault_width_of_m8_cannot_carry_the_load_at_ss_cold and test_the_fault_width_of_m8_fails_its_width_budget_at_ss_cold
   * - Z12
     - At no load M10's VSD is VSG8, which at ff_hot is 65 mV and at sf_hot 96 mV, below M10's knee of 119 mV, so the level shifter carries 0.73 uA instead of 0.90 uA at ff_hot and M9's gate drive falls with it.
     - medium
     - None in this step: the currents are taken from the simulation as they are, and the quiescent-current table takes the higher of the two loads. The no-load gain and PSR at ff_hot belong to the PSR split of step 4 (R11).
     - runs/sizing.md, section "Mirror currents"; not covered by a gate
   * - Z13
     - M29's gate drive at the end of the precharge is VDD minus VC1, which is VSG5 and so falls as the clamp current falls, while VDD itself does not enter. At ss_cold the residual is 0.064 mV with the simulated clamp current of 1.0 uA; with the current cut to 60 % it is 3.06 mV, beyond the 2.5 mV limit (runs/sizing.md, column "residual at 60 % clamp current").
     - medium
     - At step 3 none: the budget held at every corner with the simulated currents. At step 4 MC grew to 52 um (R15) and 0.6 um of M29 left 4.05 mV at ss_cold with the current cut to 70 %, so the sweep of M29 now takes only widths whose precharge with 70 % of the clamp current stays within 2.5 mV at every corner: 0.8 um, with 1.25 mV at ss_cold (run of f0ad925, section "Width of M29").
     - runs/sizing.md, sections "Filter node" and "Width of M29"; tests/test_sizing_run.py, test_the_precharge_keeps_its_limit_with_30_percent_less_clamp_current_at_ss_cold; tests/test_sizing_budgets.py, test_switch_width_skips_a_width_whose_starved_precharge_misses_in_either_order and test_switch_width_without_a_robust_width_takes_the_least_offset
   * - Z14
     - The precharge transient did not resolve its own residual at ngspice's default reltol of 1e-3: at ss_cold with the clamp current cut to 0.69987 uA it read 3.97 mV, and with 0.69986 uA 1.41 mV. At reltol 1e-4, 1e-5 and 1e-6 both currents read 1.40 to 1.41 mV.
     - medium
     - The precharge deck runs at reltol 1e-5 and 1e-6, and the run fails when the two residuals differ by more than 50 uV.
     - tests/test_sizing_inputs.py, test_a_precharge_that_moves_with_the_tolerance_fails
   * - Z15
     - The quiescent-current table took M19's current from the ratio of aspects (28.5 nA at ss_cold). Simulated with its gate on VBN and its drain at VDD, M19 carries 51.3 nA at ss_cold and 103 nA at ff_cold. M19 is 0.15 um wide and 8 um long and works in weak inversion, where the kit's model gives it more current per square than the reference M17 over M18; the hand estimate from the ratio of aspects was 1.99 times too low at tt and 1.38 times at ss_cold at 1 uA of reference current.
     - low
     - M19's current was simulated like the other sinks and entered the table (branch sum 5.74 uA). The larger current also pulled M3's well harder (R13), and at step 4 M19 was left out of the table. The hand comparison stays in the suite as a listed miss; the deck is checked instead against M19 alone at the VBN the deck reports.
     - tests/test_sizing_probe.py, test_single_device_sink_against_the_device_alone_at_vbn (within 1 %) and test_single_device_sink_against_the_ratio_of_aspects (expected to fail, listed in README, section "Tests"; against the step-4 reference it fails at tt and passes at ss_cold)

Review of the loop change (step 5)
----------------------------------

One design review of the change (the compensation, the bleeder and the load-step path of rows R16 and R17, with the budgets of phase margin, undershoot and ringing) was run from the specification, "AndRailKit architecture" and the change alone, the change given as text with the device table and four runnable decks of the core at tt, ss_hot, ff_hot and ss_cold. It ran its own ngspice decks on the kit's models at the nine corners, and its undershoot figures agreed with the change's within 1 mV. It did not run a loop-gain bench, the PSR at 500 uA, mismatch or start-up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The undershoot breaks the undershoot row at ss_hot (64.9 mV) and the 50 mV budget at ss_hot and fs_hot (52.9 mV). At ss_hot VOUT is lowest 120 ns into the edge, before the first kick: the 50 pF alone loses about 45 mV in the first 95 ns.
     - high
     - Listed miss with its attempts (row Z20). A faster trip at ss_hot needs GX to rest nearer MF1's threshold, which makes MF1 leak into the pull-down at ff_hot.
     - andrailkit/sizing/listed_misses.toml; runs/loop_study.md; psr_enhancer:spec:undershoot in signoff/pending
   * - L2
     - Nothing drawn set GH at power-up: GH charges only through MD5's off current, 5.0 pA at ff_hot down to 7 fA at ss_cold, which takes about 53 ms at ff_hot and 37 s at ss_cold. With GH not yet charged the undershoot was 76 mV at tt and 109 to 114 mV at the hot corners. The core's tie Rhold hid this.
     - high
     - MD6 (sg13_hv_nmos 0.45 / 0.45 um) from DX to GH, driven with the filter start-up pulse, is now in the table and the core (off). Its drain junction pulls GH below DX by at most 2.1 mV (ss_cold), which moves the trip away from rest (runs/sizing.md, column GH offset). MD5's resistance there (845 GOhm at tt, 6.6 GOhm at ff_hot) agrees within 3 % with the review's own figure from MD5's current over its voltage at those corners; at ss_cold the review's is three times the sizing code's small-signal figure. Not done yet: the pulse on MD6 and a settling budget for GH, which come with the start-up of step 8.
     - runs/sizing.md, section "Loop and load step"; not covered by a gate
   * - L3
     - At ss_cold the detector never fires: MD1 rests 8.7 mV below VOUT, in triode, and carries 235 nA against M7's 821 nA. The 48.4 mV undershoot there is the loop's alone, 1.6 mV inside the budget (fs_cold: 31.8 mV and 551 nA against 800 nA).
     - medium
     - None in this step. Lowering the shift of MD4 keeps MD1 saturated at ss_cold but leaks MF1 at ff_hot, the same trade-off as L1.
     - runs/sizing.md (undershoot 48.2 mV at ss_cold, within the budget)
   * - L4
     - A second step soon after a release dips far below the row: release from 8 to 9 us and a new step at 10 us give 96.9 mV at ss_hot, 89.2 mV at fs_hot, 84.6 mV at ff_hot and 56.1 mV at tt, because D7 still sits high from the release and the bucket has spent its charge.
     - medium
     - None in this step: the undershoot row is held from rest, and this case needs a kick that pulls D7 to a level rather than moving a fixed charge.
     - tests/test_sizing_step.py, test_a_step_soon_after_a_release_keeps_the_undershoot_row_at_ss_hot, a listed miss (README, section "Tests")
   * - L5
     - After the release VOUT overshoots 73 to 78 mV at the hot corners, then dips 19 to 25 mV below its rest value and the pull-down fires again 1 to 3 times. The ringing figure over the last 5 us does not see it.
     - low
     - The step run now reports the dip after the release (runs/sizing.md). No limit on the overshoot is set; no row of the specification holds it.
     - tests/test_sizing_step.py, test_dip_after_the_release_of_a_known_waveform
   * - L6
     - A 0 to 50 uA step fires a kick of full size, so the overshoot exceeds the undershoot: 30.4 / 38.3 mV at ss_hot, 16.8 / 36.2 mV at ff_hot.
     - low
     - None: both stay inside 60 mV. The bucket bounds the kick's charge, not its share of the step.
     - not covered by a gate
   * - L7
     - A falling VDD edge (1.3 to 1.2 V in 1 us at 0 uA) fires one kick (VOUT dips 8 to 20 mV); back to 1.3 V VOUT overshoots up to 84 mV, then kicks a few times and settles within 7 us. No limit cycle in any supply step.
     - low
     - None in this step: a false kick charges the bucket and blanks the path for a few microseconds. The supply step is a case for the step bench of step 8.
     - not covered by a gate
   * - L8
     - The iq row leaves little for the start-up circuits: 8.78 uA at ss_cold at 0 uA in the review (8.80 uA at 500 uA in runs/sizing.md), of which the bleeder draws 3.51 uA.
     - medium
     - None in this step. The start-up circuits of step 8 have about 1.2 uA, and the bleeder is the first to trim if they need more.
     - Sizing budget "quiescent current as drawn"; the iq row at step 8
   * - L9
     - With the review's own nodesets, the operating points at 50 and 500 uA at ss_cold and fs_cold fell back to a transient op. Once Rhold is gone in a bench, GH hangs on 1e11 to 1e14 ohm like VC2.
     - low
     - The sizing code starts each load from the clamp's equations at that load and converges at every corner. The benches of step 6 must steer GH from DX with a .nodeset and take GH into the check over a decade of abstol and gmin, as R18 asks for VC2.
     - every core run of the sizing code fails on a transient-op fallback (tests/test_sizing_core.py, test_a_transient_op_is_no_operating_point); the benches at step 6

Findings while sizing the loop (step 5)
---------------------------------------

These were found by the sizing code's core, by its tests and by the study of runs/loop_study.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z16
     - With the slow path's gate on VBN, GH followed DX upward through the slow path whenever the replica's current rose after a kick, so MD2 then held more than MD1 carried at rest and the loop limit-cycled after the release (69 mV peak to peak at tt and 87 mV at ss_hot with RM of 5 kOhm).
     - high
     - MD5's gate and well are on DX, so that MD5 conducts only its off current while GH is below DX.
     - Sizing budget "release ringing" (at most 0.07 mV in runs/sizing.md); tests/test_sizing_step.py for the budget
   * - Z17
     - An lv PMOS inverter (1.5 / 0.25 um) from VDD leaked 0.7 to 1.9 uA at rest at ff_hot, sf_hot and fs_hot, where GX rests lowest; the pull-down conducted at rest, the dropout at 500 uA fell to 45 mV and the loop rang 36 to 94 mV. Two lv PMOS in series still leaked 1.0 to 1.2 uA at ff_hot.
     - high
     - MF1 is an sg13_hv_pmos of 2 / 0.45 um; it leaks 98 nA at ff_hot.
     - runs/sizing.md, column inverter; runs/loop_study.md
   * - Z18
     - An inductor tie on GH beside the one on VC2 stopped the transient on a time step too small (ff_hot at 1e13 H, ss_cold at 1e9 H), and at 1e9 H it formed an LC with CH at 8 kHz inside the loop, so that Tian's phase at 10 Hz read 166 degrees at sf_cold.
     - medium
     - GH is tied to DX by 1e10 ohm in the core, a hold time of 4 ms. loop.margins fails on a loop whose phase at the start of the sweep is more than 45 degrees from zero.
     - tests/test_sizing_loop.py, test_a_loop_that_cannot_be_read_fails
   * - Z19
     - RM of 20 kOhm isolated CM from D7 for tens of nanoseconds, so one kick moved D7 by 0.33 V, M8 overdrove VOUT 50 mV above rest during the edge and the detector kicked every 100 ns (tt, undershoot 45 mV).
     - medium
     - A smaller RM, so that CM takes part of each kick: RM of 5 kOhm with the same path gave 26 mV at tt (and the limit cycle of row Z16). RM of about 7 kOhm is drawn.
     - runs/loop_study.md
   * - Z20
     - MD4 sets where GX rests. At 1 / 1 um the undershoot at ss_hot was 56.4 mV, but MF1 leaked 309 nA at ff_hot, the PSR at 1 kHz there was -30.6 dB and the phase margin at 0 uA 45 degrees; at 0.3 / 4 um the budgets at ff_hot held and ss_hot reached 72.2 mV.
     - high
     - MD4 at 0.3 / 2 um holds the PSR paths and phase margin budgets at ff_hot (-33.5 dB, 51.4 degrees), and the undershoot budget is a listed miss with its attempts.
     - andrailkit/sizing/listed_misses.toml; runs/loop_study.md
   * - Z21
     - With MF1 at 4 um and MD4 at 0.3 / 4 um, the step at fs_cold left VOUT 670 mV low at the end of the hold and ss_cold rang 18 mV: a stronger inverter latched the path in a state the loop did not leave.
     - medium
     - MF1 stays at 2 um. The ringing budget and the settled drop in runs/sizing.md show such a latch at every corner.
     - Sizing budget "release ringing"; runs/sizing.md, column settled drop

Findings from the third review of the landed code
-------------------------------------------------

These were found by trying the landed code (c70db10) as a new user would, and by the second simulations written for them. Figures are from runs/sizing.md of the run named at its head unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z22
     - The precharge deck of the switch conduction budget set MC empty with ``.ic v(vc2)=0``. Its operating point failed gmin and source stepping at every corner, ngspice fell back to a transient op unseen, and that op left VC2 near VC1 (0.534 V against 0.555 V at sf_cold), so the residual was that of a precharge that had already happened: 0.17 mV at sf_cold where a deck that holds VC2 at ground by a switch until 2 ns gives 2.04 mV. The check of two tolerances agreed with itself, because both runs started from the same wrong point.
     - high
     - VC2 is held at ground by 1 S through the operating point, released over 1 to 2 ns; every node has 1e12 ohm to ground (``rshunt``) and Newton 5000 iterations, without which the string's inner nodes did not converge at reltol 1e-5 and 1e-6. The deck fails when VC2 starts more than 1 mV from ground, and ``run_deck`` fails every deck of the sizing code whose output says that a transient op started. A scratch deck at sf_cold with the clamp current of the 50 uA point, VC2 held by a switch (1e16 ohm off) and no shunt, gave 2.039 mV against 2.041 mV of the deck; the test holds the two within 0.05 mV at the 500 uA point.
     - tests/test_sizing_run.py, test_the_precharge_agrees_with_a_deck_that_holds_vc2_by_a_switch_at_sf_cold; tests/test_sizing_inputs.py, test_a_precharge_whose_filter_capacitor_does_not_start_empty_fails and test_a_fallback_to_a_transient_op_fails_in_every_deck
   * - Z23
     - With MC empty at the start, M29 of 0.8 um leaves 3.64 mV at ss_cold with 70 % of the clamp current, past the 2.5 mV of the switch budget, and 2.04 mV at sf_cold with the corner's own current.
     - medium
     - The sweep of M29's width, now 0.3 to 1.5 um, takes 1.0 um: 1.40 mV at sf_cold and 1.65 mV at 70 % current at ss_cold. Its wider drain junction raises the worst filter offset from 3.76 to 4.78 mV at ss_cold, 0.22 mV inside the budget of 5 mV, so the filter offset has little room left for the start-up circuits of step 8.
     - Sizing budgets "switch conduction" and "filter offset"; tests/test_sizing_run.py, test_the_precharge_keeps_its_limit_with_30_percent_less_clamp_current_at_ss_cold
   * - Z24
     - The hand check of the precharge's tail against g / C passed only from the wrong start of row Z22. With MC empty the residual at the pulses of 16 and 32 us is still 19 and 7.5 mV at ss_cold, where M29's source is VC2 and its VGS grows with the residual, and the decay there ran 1.41 times g / C.
     - low
     - The check takes the pulses of 48 and 64 us (3.4 and 1.6 mV) and g at the geometric mean of the two residuals.
     - tests/test_sizing_probe.py, test_settling_of_the_precharge_against_on_conductance_over_mc
   * - P12
     - A 1:3 mirror drew DBBBBAABBD, so the output's centroid sat 1.33 finger pitches off the diode's, and every 1:1 mirror drew DBBAAD, 2 pitches off. Every run of one device has an even count (runs meet on the source, dummies on the rail), so the two centroids meet at the row's middle only where ratio x diode_fingers is a multiple of 4.
     - medium
     - The mirror takes 2 diode fingers at an even ratio and 4 at an odd one by default (DBBAAAABBD at 1:1), and refuses a diode count that cannot be drawn symmetric, naming the offset. The six 1:1 sample cells now have 4 diode and 4 output fingers, and their schematics follow.
     - tests/test_mirror.py, test_centroids_coincide and test_odd_ratio_with_two_diode_fingers_is_refused; the six 1:1 sample cells in signoff/primitives.toml

Findings from the schematic's operating point (step 6)
------------------------------------------------------

Rows B1 to B5 were found by running the dc bench of the drawn block (xschem/psr_enhancer_tb_dc.sch) under ``signoff run signoff/psr_enhancer.toml`` and on copies of its decks, and by ``make sizing-check`` on scratch copies of the device table. Rows B6 to B13 come from the design review of step 6: a review given only the specification, the plan and the change, which ran the dc bench at all nine corners with ``signoff sim`` and edited copies of its decks. Row B14 comes from transients of the schematic netlist with the temperature, the supply ramp or the time of the load step moved. The figures of the signoff run are in README.md, section "Benches of the enhancer".

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss_cold and fs_cold the dc bench finds no operating point. With ``gminsteps=500`` (row B6) and the bench's corner-independent nodesets the first point of the tie sweep failed; with the sizing code's own voltages of ss_cold as nodesets, or without that option, it converges while the ties on VC2 and GH carry 10^-11.5 S and more, and fails from about 10^-12 S on, at every abstol and gmin from 1e-12 to 1e-18 and with steps of 0.05 decade. Just before, DX minus GH grows from 0.09 to 0.58 mV over half a decade. The transient op that ngspice falls back to leaves GH 178 mV (ss_cold) and 74 mV (fs_cold) below DX and the pulse generator's input at 0.53 V, so its figures are no operating point. The sizing code's core never met this, because it ties VC2 by an inductor and GH by 1e10 ohm.
     - high
     - None yet. The bench fails those runs through its post script, so the dropout, iq and own rows stay open on the schematic. The hold of GH at the cold corners (MD5 against MD6's drain leakage) belongs to the start-up of step 8, which drives MD6; the nodesets of the cold corners belong with it.
     - dc bench, post script benches/op_fallback.py; signoff/pending rows ``spec:*/schematic``
   * - B2
     - The bench reads VC2 above VC1 at tt (3.2 and 6.1 mV at 0 and 500 uA), ff_cold and sf_cold (11.1 and 17.5 mV), which no device of the block can cause (row B7). The reading was first taken for a drain current of M30 with its gate at VDD at rest, and two changes of M30 were tried on scratch copies of the table: its gate at rest on VC1 (``--check`` then missed the filter corner, 15.91 Hz against 15.85 Hz, and the PSR paths, -32.09 dB against -33 dB, at ff_hot) and M30 of 0.3 um (the switch conduction at sf_cold reached 5.04 mV against 2.5 mV).
     - low
     - Neither change was taken, and M30 stays as the sizing code has it. The cause is the solver (row B7).
     - dc bench, figure filter_offset_mv
   * - B3
     - Over the last decade of the tie's release VC1 minus VC2 still moves 1.29 mV at ff_cold and 500 uA and 1.45 and 2.15 mV at sf_cold, past the bench's own bound of 1 mV.
     - medium
     - None; this is the noise of row B7, and the own row vc2_release stays open on the schematic.
     - own row vc2_release of signoff/psr_enhancer.toml
   * - B4
     - The fault undersized_pass_dropout draws M8 with 40 um, half the least width at ss_cold. In its planted run at bf1bbaf the dropout was 80.1 to 121.8 mV at the six corners whose runs converged, inside the limit of 150 mV, so only ss_cold could show the fault, and there the bench finds no operating point (row B1). At dc8cd99, with reltol lowered in the repeated sweep, only ff_hot and sf_hot completed (101.4 and 103.6 mV). spec:dropout also waits for the layout, so signoff reports that the fault can catch nothing yet.
     - medium
     - None yet; the fault stands in signoff/pending until the dropout row passes at ss_cold on the clean design.
     - [[fault]] undersized_pass_dropout of signoff/psr_enhancer.toml
   * - B5
     - In the sizing code's device table M21 and M22 were lv PMOS, with no connection given. A PMOS that pulls a node towards VSS stops about its threshold above it, so the gate of M20 or the input of the first inverter would rest at a few hundred millivolts, half on. A first scratch deck with M22 as a PMOS diode put the inverter's input at 0.46 V at ss_cold, but that deck's operating point had fallen back to a transient op, so the figure is no more than a hint.
     - medium
     - M21 and M22 are lv NMOS with their gates on VBN, so each discharges its capacitor once the bias runs and carries no current at rest.
     - runs/sizing.md, device table (commit 43a1bf7); dc bench, figure iq_ua
   * - B6
     - The bench's ``.option gminsteps=500`` selects spice3 gmin stepping, which starts at gmin times 10^500 and fails at once; the logs showed "spice3 gmin stepping failed" before every fallback. With ngspice's default dynamic gmin stepping the first point of the sweep converges at ss_cold (PULSE 8 nV, Iq 8.80 uA, dropout 87.5 mV at 500 uA).
     - high
     - The bench no longer sets gminsteps. The release of the ties still fails at ss_cold and fs_cold (row B1).
     - dc bench; signoff/pending rows ``spec:*/schematic``
   * - B7
     - filter_offset_mv and hold_offset_mv are the solver's noise, not the block's offsets. Nothing can push current into VC2 (the gate currents of M7 and MD1 are 0 in the hv model, M29's junction sinks to VSS, M30 conducts towards VC1), yet the bench reads VC2 above VC1 at tt, ff_cold and sf_cold. At tt the offset jumps by up to 3.4 mV between half-decade points once the ties are below about 1e-12 S; reltol 1e-4 moves the final value from -6.08 to -4.09 mV and the KLU solver gives -4.21 mV. A deck with VC2's devices and their neighbours held at the operating point gives +0.56 mV at tt, +0.27 mV at sf_cold and about +0.03 mV at ff_hot, and the whole block with a 0 V ammeter in each terminal on VC2 gives +0.5 mV at tt; the bench agrees only at ff_hot. For GH the same deck gives +0.13 mV at tt against -0.85 mV from the bench. One attempt here: VC2 held from VC1 through a swept source and the offset taken where that source carries no current read -5.28 mV at tt, no better, because the source's current is solved through the same row.
     - high
     - None yet. The decade check now lowers reltol as well (row B8), so vc2_decade fails where the figure is noise. A method that keeps the row of VC2 well conditioned, or the leakage budget of the sizing code (M29's junction 0.047 fA at ss_cold, 0.29 fA at tt, 2.5 fA at ff_hot), must give the offset.
     - own rows vc2_decade and vc2_release; signoff/pending
   * - B8
     - vc2_decade and gh_decade could not fail: the sweeps with abstol and gmin at 1e-18, 1e-19 and 1e-12 were bitwise identical at tt, and both shifts read 0 at every corner that ran, because the kit's PSP models do not take gmin outside gmin stepping and abstol did not decide the answer.
     - high
     - The repeated sweep lowers reltol from 1e-3 to 1e-4 as well as abstol and gmin. In a ``signoff sim`` at 500 uA it then read 1.99 mV at tt and 1.21 mV at ff_cold, and the run at sf_cold fell back to a transient op in that sweep.
     - own rows vc2_decade and gh_decade of signoff/psr_enhancer.toml
   * - B9
     - On an extracted netlist a net name that the cell does not have becomes a new floating node without a word: with xdut.gh renamed to xdut.gh_missing the run printed hold_offset_mv = 1e-13 and gh_shift_mv = 0, and both rows passed.
     - medium
     - The post script fails a run whose deck probes a net of xdut that the cell's netlist lacks, taking the pieces NET__* of an extracted net as the net (R22).
     - tests/test_schematic.py, test_the_post_script_fails_a_net_the_cell_lacks, test_the_post_script_takes_the_pieces_of_an_extracted_net and test_the_dc_bench_probes_only_nets_of_the_top_cell
   * - B10
     - The deck still carries the schematic's 12 group subcircuits; signoff strips only psr_enhancer, and ngspice logs "redefinition ... ignored" 12 times.
     - low
     - None: cells.spice comes first and holds the same groups, and an extracted netlist is flat.
     - none
   * - B11
     - The bench's copy of M17 and M18 has literal sizes, and in mismatch samples it draws its own mismatch, so ibias_ua there is not the core's current.
     - low
     - A test holds the copy's sizes to the device table. No row judges ibias_ua in the samples.
     - tests/test_schematic.py, test_the_bench_reads_the_bias_with_copies_of_m17_and_m18
   * - B12
     - M20 takes 4.6 nA from G at ff_hot when off (0.47 nA at sf_hot, 0.09 nA at tt), about 1.3 % of the bias current; the filter start-up draws 4.8 nA from VDD at ff_hot.
     - low
     - None; bias_floor holds with 0.346 uA against 0.25 uA at ff_hot. Step 8 sizes the start-up circuits.
     - own row bias_floor
   * - B13
     - Nothing checks that the sweep reached Vtie = 18; an aborted sweep is caught only through the fallback note or an ngspice error.
     - low
     - None yet.
     - none
   * - B14
     - Moving the temperature while powered misses dropout (warming from -20 C) and psr_1k (cooling to -20 C), a slower or RC-shaped supply ramp misses startup, and a step soon after power-up misses undershoot at tt.
     - high
     - None yet.
     - signoff/pending
