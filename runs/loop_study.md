# Loop and load-step study

These are the attempts that led to the loop of the core as drawn: the compensation, the bleeder
and the load-step path of design review rows R16 and R17. Each row is one variant at the
corners named, with the 50 pF load. PM is the least phase margin at 0, 50 and 500 uA from
Tian's method at M8's gate; the undershoot, overshoot and ringing come from the 0 to 500 uA step
of 1 us, held 20 us and released, as the sizing code's step deck defines them (ringing: VOUT's
swing over the last 8 us in the scratch decks, 5 us in scripts/loop_study.py).

## Topologies, on scratch decks

The first rounds were run with runs/loop_study/scratch_core.py and scratch_grid.py on the core
of commit c70db10, whose netlist held no compensation, with the new devices added around it
(`PYTHONPATH=src python runs/loop_study/scratch_grid.py CORNERS VARIANTS` from a checkout of
c70db10). They use the step-4 table, RM from D7 to CM and CM 3.2 pF to VOUT, CC 2.5 pF from
VOUT to the source of M12, and the bleeder of 3.5 units; the variant keys are those of
scratch_core.P. A scratch deck with the slow path of four 0.15 / 10 um units and its gate on
its own end did not converge at ss_cold and fs_cold; those cells are left empty.

| Variant | tt | ss_hot | ff_hot | sf_hot | fs_hot | Verdict |
|---|---|---|---|---|---|---|
| no load-step path, RM 5 kOhm | 78.5 mV, PM 50 | 111.4 mV, PM 52 | | | | undershoot far out |
| no load-step path, RM 50 kOhm | 64.6 mV, PM 39 | 101.0 mV | | | | PM at 500 uA out |
| lv inverter 1.5 / 0.25 um from VDD, slow path gated from VBN, RM 20 kOhm | 45.0 mV | 57.1 mV | rest trip, dropout 45 mV | rest trip, ring 8.4 mV | ring 8.0 mV | the inverter leaks at the hot corners |
| the same, RM 5 kOhm | 26.0 mV, ring 69.9 mV | 33.5 mV, ring 87.5 mV | | | | limit cycle after the release: GH follows DX upward through the slow path after each kick |
| lv inverter, slow path gated from its own end, RM 5 kOhm | 24.5 mV | 32.0 mV, ring 4.4 mV | ring 68.8 mV | ring 94.2 mV | ring 36.1 mV | rest trip at hot: MF1 leaks 0.7 to 1.9 uA |
| hv inverter 2 / 0.45 um, slow path of one unit, RM 5 kOhm | 43.2 mV | 58.2 mV | 37.1 mV, PM 44 | 43.9 mV, ring 19.9 mV | 50.4 mV | slower trip, no rest trip |
| the same, RM 7 kOhm | 41.6 mV | 56.4 mV | 34.1 mV, PM 45 | 41.4 mV, ring 0.17 mV | | chosen topology |
| lv inverter from VOUT, slow path back to back, MD4 0.15 / 10 um | 75.2 mV | 108.6 mV | ring 157.8 mV | ring 158.5 mV | ring 179.5 mV | limit cycle |
| lv inverter 1.5 / 0.5 um, slow path back to back, MD4 0.3 / 4 um | 39.3 mV | 53.7 mV | rest trip, ring 92.5 mV | ring 69.3 mV | ring 28.8 mV | limit cycle |

A bleeder of 4 units instead of 3.5 and CM of 3.5 pF instead of 3.2 pF moved the phase margin at
ff_hot and 0 uA by at most 1 degree.

## Level shift of the detector, on the core as drawn

With the chosen topology in the core as drawn (andrailkit.sizing.core) and the committed sizes
of the other devices, only MD4 was changed, with
`PYTHONPATH=src python scripts/loop_study.py CORNERS '[{"MD4": {"w": W, "l": L}}]'`.
GX rests a VSG of MD4 above DX; a larger VSG keeps MF1 off at ff_hot, where GX rests lowest, and
makes GX fall further before MF1 trips at ss_hot.

| MD4 W / L um | ff_hot PSR 1 kHz | ff_hot PM at 0 uA | ff_hot MF1 at rest | undershoot ss_hot | fs_hot | tt |
|---|---|---|---|---|---|---|
| 1 / 1 | -30.6 dB | 45 deg | 309 nA | 56.4 mV | 47.5 mV | 41.6 mV |
| 0.5 / 2 | -33.0 dB | 50 deg | 139 nA | 61.3 mV | 51.9 mV | 44.6 mV |
| 0.3 / 2 | -33.5 dB | 51 deg | 98 nA | 65.0 mV | 53.8 mV | 47.0 mV |
| 0.3 / 4 | -34.3 dB | 53 deg | 47 nA | 72.2 mV | 58.0 mV | 51.5 mV |

MD4 at 0.3 / 2 um is drawn: it holds the phase margin and PSR paths budgets at ff_hot, and the
undershoot budget stays a listed miss (andrailkit/sizing/listed_misses.toml) at ss_hot and
fs_hot. With MF1 at 4 um instead of 2 um and MD4 at 0.3 / 4 um, the step at fs_cold left VOUT
670 mV low at the end of the hold, and ss_cold rang 18 mV: a wider inverter latched the
pull-down on.

Two more attempts on the core as drawn, at MD4 0.3 / 2 um:

| Variant | ss_hot | ff_hot | sf_hot | fs_hot | tt | Command |
|---|---|---|---|---|---|---|
| MF1 as two sg13_lv_pmos of 1.5 / 0.25 um in series | 47.7 mV | MF1 leaks 1151 nA at rest, PSR -24.6 dB, ring 64.9 mV | 27.9 mV, PSR -31.1 dB, PM 45 | | 35.2 mV | runs/loop_study/scratch_stack.py, which edits MF1's line of the core |
| the same at 1.5 / 0.5 um | 55.7 mV | 1005 nA, PSR -24.5 dB | 36.5 mV, 251 nA | 45.3 mV | | the same |
| MD2 of 24 fingers (a 24:1 held mirror) | 59.2 mV | 335 nA, PSR -30.4 dB, PM 39 | 41.9 mV | 49.6 mV | 43.2 mV | scripts/loop_study.py |
| MD2 of 24 fingers and MD1 of 2 fingers | 64.4 mV | 791 nA, PSR -24.8 dB, ring 48.9 mV | ring 40.1 mV | 53.6 mV | 47.6 mV | scripts/loop_study.py |

A two-stage lv inverter trips early enough at ss_hot but leaks at ff_hot, and a larger share of
MD1's current held on MD2 lowers DX and GX with it.

## Simulation ties

A second inductor tie (1e13 H, for GH) beside the one on VC2 stopped the transient at ff_hot on a
time step too small at 0.18 ns; at 1e9 H it ran there but stopped at ss_cold, and it formed an
LC with CH (8 kHz) inside the loop, which made Tian's phase at 10 Hz read 166 degrees at
sf_cold. GH is tied to DX by 1e10 ohm instead (andrailkit.sizing.core.HOLD_OHM).
