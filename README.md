# AndRailKit

AndRailKit is a library of analog layout primitives for the IHP SG13G2 open PDK, written in Python on
klayout.db, and a supply-rejection enhancer in the LSFVF style built from it. The enhancer gives each
analog block of a sensor front end a quiet supply taken from a noisy 1.2 V rail that it shares with
digital logic.

The library now holds the finger row, the ratioed current mirror and the guard rings (step 1 of the
plan), drawn clean over the sizes of a sweep of W and L, and the enhancer's sizing code with its
device table, its switch conduction budget and its simulated mirror currents (steps 2 and 3), the
core as drawn with its bias core and its PSR at 1 kHz by path (step 4), and its loop: the
compensation, a bleeder and a load-step path, with the phase margin held at every corner and
the load step still missing the undershoot row (step 5). The enhancer is drawn as an xschem
schematic with its dc and sizing benches and judged by `signoff` on the schematic (step 6); its
layout and its other benches are not built yet. signoff/pending lists every part of the
specification that is still open.

## Set-up and main job

On a fresh Debian machine with the ihp-sg13g2 kit under `$PDK_ROOT` and the `signoff` command on PATH:

```
python3 -m venv build/venv && build/venv/bin/pip install klayout numpy pytest && make
```

This line also needs xschem, KLayout, Magic, Netgen and ngspice on PATH. Only `bash .ci/run`
installs them (with apt-get, see Tests); on a machine without them, run that first.

The package runs from src/ (pytest and the layout scripts put it on the path), so it needs no
install step. `make` netlists every schematic and testbench with xschem into build/xschem/ (the
kit's .spiceinit copied beside the decks), builds every layout with `klayout -zz -r` into
build/gds/, and runs `signoff run` on both configurations in signoff/: primitives.toml for the
sample cells of the primitive library and psr_enhancer.toml for the enhancer. `make sizing` sizes the
enhancer (see Sizing of the enhancer); `make` does not run it.

## Tests

```
make test
```

This runs the pytest suite, then everything that `make` does, then prints signoff/pending. CI runs
`bash .ci/run`, which installs what is missing (Debian packages with apt-get, Python packages into
build/venv) and then calls `make test`. A whole CI run (`bash .ci/run` on a clean clone of commit dc8cd99,
with an empty HOME, on a machine of 8 cores whose Debian packages were all installed already,
pip fetching the Python packages into a new build/venv) took 848 s, of which the pytest suite took
295 s (678 passed, 2 expected failures) and the enhancer's signoff run, with its planted fault,
about 9 min.

Known misses: cases that fail, are marked xfail and do not fail CI.

| Case | What it shows |
|---|---|
| tests/test_sizing_probe.py, test_single_device_sink_against_the_ratio_of_aspects, the tt case only (strict; the ss_cold case passes and is not marked) | M19 (0.15 / 8 um), now only the paper's option outside the device table, carries 1.66 times (tt) and 0.84 times (ss_cold) the current that the ratio of aspects to the step-4 M17 over M18 gives (1.99 and 1.38 times against the step-3 reference); design review row Z15 |
| tests/test_sizing_step.py, test_a_step_soon_after_a_release_keeps_the_undershoot_row_at_ss_hot | a second 0 to 500 uA step 1 us after a release dips VOUT more than the undershoot row's 60 mV at ss_hot, because D7 still sits high from the release and the bucket has spent its charge; design review row L4 |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, the specification's rows and the planted faults |
| KLayout | layout build (`klayout -zz -r` with `KLAYOUT_PATH` set to the kit's KLayout folder) |
| xschem | schematics and their netlists (`scripts/netlist.sh SCHEMATIC OUTPUT_DIR [--bench]`, with the project's xschem/xschemrc, which adds xschem/ to the kit's symbol path) |
| ngspice, Magic, Netgen | run by signoff |
| Python 3.11, klayout, numpy, pytest | the package and its tests |

`signoff` is the machine's tested sign-off command and has no package, so CI stops when it is
missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN passes CI only
because every failing item stands in signoff/pending.

Every recipe exports `PDK=ihp-sg13g2`, because the machine's default kit is another one.

## Primitives

| Primitive | Function | Returns | Drawn clean in the size sweep |
|---|---|---|---|
| finger row | `andrailkit.layout.finger_row` | unit fingers of one device type on shared diffusion, assigned by a pattern such as "DAABBAAD" | W 0.30 to 9.905 um, L 0.13 to 9.965 um, sg13_lv_nmos and sg13_lv_pmos |
| mirror | `andrailkit.layout.mirror` | a 1:N mirror on one finger row, the diode fingers in the middle between two equal output runs, a dummy at each end | the same W and L, ratios 1 to 8, 2 diode fingers (drawn before the centroid repair, so odd ratios had uneven runs) |
| guard ring | `andrailkit.layout.guard_ring` | a closed p+ substrate ring or n-well ring around any box | the default width of 0.40 um around every row of the sweep |
| ringed cell | `andrailkit.layout.ringed` | any drawn primitive in a guard ring tied to its rail, its pins labelled in a new top cell | every row of the sweep, as a mirror |
| ringed mirror | `andrailkit.layout.ringed_mirror` | a mirror drawn by `mirror` and put in its ring by `ringed`, as the sample cells are | the eight sample cells |

Each returns a `Primitive`: the cell, its bounding box in um, its ports, the rings and the dummies
it drew. A port holds its net, layer, box and role:

| Role | Port |
|---|---|
| gate | Metal2 track of a gate level, above a finger row |
| diffusion | Metal2 track of source or drain strips, below a finger row |
| ring | Metal1 band of a guard ring |
| pin | labelled pin of a top cell, with its pin shape and text |

A mirror's input has two ports, its gate track and the diode's drain track, so
`Primitive.port(net, layer=None, role=None)` raises an error that lists the roles when more than
one port matches; `port("IN", role="gate")` picks one.

`w` and `l` are the width and length of one finger in um. A schematic gives a device of n fingers
as W = n x w with ng = n. Every primitive checks all its arguments before it creates a cell and
refuses a bad one with a `ValueError` that names the parameter: text, bools, NaN and infinities,
W outside 0.30 to 10 um and L outside 0.13 to 10 um (the models' range per finger, held in
`andrailkit.sizing.kit`), more than 100 fingers of one device (the kit's nmos_maxNG and
pmos_maxNG), a cell name that is empty, holds white space or is already in the layout, and a ring
kind that does not suit the core. A mirror's nets default by device type to IN, OUT and VSS for
sg13_lv_nmos and to IN, OUT and VDD for sg13_lv_pmos. The rule values the primitives draw to are
in `andrailkit.layout.tech` under the kit's rule names.

Every run of one device in a row has an even number of fingers, because runs meet on the source
and dummies on the rail. The diode's and the output's centroids therefore meet at the middle of
the row only where the ratio times the diode fingers is a multiple of 4. By default a mirror takes
2 diode fingers at an even ratio and 4 at an odd one (a 1:1 mirror is DBBAAAABBD, a 1:3 mirror
DBBBBBBAAAABBBBBBD), and it refuses any other diode count that cannot be drawn symmetric, naming
the offset it would leave and the count to use.

`ringed(layout, name, core, kind, rail, pins=None)` carries the rail's Metal2 diffusion track
across the ring on both sides and ties it to the ring with a Via1 at each end, so it refuses a
tie that would cross other Metal2 of the core. `pins` lists the nets to label, each a net or a
(net, role) pair; None labels every net of the core but the rail, which is labelled on its tie.

Gate contacts sit above the row, one level per gate net on Metal2; source and drain strips run down
to one Metal2 track per net below the row. A net that is both a gate and a strip net (a diode) is
joined by a Metal3 jumper beside the row. Dummy gates are contacted below the diffusion and tied to
the strips on either side, which carry the dummy net.

The n-well ring's N+ diffusion is Activ outside pSD, as the kit's ntap1 PCell draws it. nSD (7/0) is
not drawn, because the kit's LVS deck excludes MOS devices that lie under drawn nSD.

Every coordinate is rounded once to the 5 nm grid, and the canvas refuses a box with an edge off
the grid. Where L is an odd number of grid steps, a gate's contact, poly head, pad and via are
centred on the grid point just left of the gate's middle. Gate contacts sit 0.255 um from the
diffusion, so that the Metal1 pad clears the strips' Metal1 by M1.b at short L. The finger row
refuses W below 0.30 um (one contact with its Cnt.c enclosure), L below 0.13 um (Gat.a) and any W
or L off the grid.

### Size sweep

The ranges in the table above come from a sweep of 2564 cells drawn by commit 04496c5, each a
sample-style cell (a row inside its guard ring, with the rail tied to the ring and the ports
labelled on Metal2) with a SPICE netlist written beside it. They were run through
`signoff run CONFIG --only drc,lvs` in a scratch configuration outside the repository, which
included the locked limits file of the primitives. The sweep is not part of CI; the six repair
cells below keep the three causes it was made for under DRC and LVS in CI.

| Set | Cells | Devices | W (um) | L (um) | Rows |
|---|---|---|---|---|---|
| every width | 964 | both | 0.30 to 1.50 in 5 nm steps | 0.13 and 0.515 | 1:1 mirrors |
| every length | 1100 | both | 0.645 and 1.0 | 0.13 to 1.50 in 5 nm steps | 1:1 mirrors |
| random mirrors | 300 | both | 0.30 to 9.905 | 0.14 to 9.965 | ratios 1 to 8, seed 7 |
| random two-gate rows | 200 | both | 0.325 to 9.725 | 0.14 to 5.0 | DAABBD, DAABBAAD and DBBAAAABBD with separate gates and drains, seed 11 |

Every cell passed DRC and LVS. Above 1.5 um of W or L the sizes were drawn at random, not one by
one, and a ring width other than 0.40 um was not swept.

## Sample cells

| Cell | Device | Unit W / L (um) | Pattern | Ring | Size (um) | Ports |
|---|---|---|---|---|---|---|
| nmos_mirror_1to4 | sg13_lv_nmos | 1.0 / 2.0 | DBBBBAABBBBD | p+ to VSS | 31.465 x 5.495 | IN, OUT, VSS |
| pmos_mirror_1to2 | sg13_lv_pmos | 2.0 / 0.5 | DBBAABBD | n-well to VDD | 10.675 x 6.915 | IN, OUT, VDD |
| nmos_mirror_w0p645_l0p24 | sg13_lv_nmos | 0.645 / 0.24 | DBBAAAABBD | p+ to VSS | 9.105 x 5.14 | IN, OUT, VSS |
| nmos_mirror_w0p30_l0p515 | sg13_lv_nmos | 0.30 / 0.515 | DBBAAAABBD | p+ to VSS | 11.855 x 4.795 | IN, OUT, VSS |
| nmos_mirror_w1p00_l0p18 | sg13_lv_nmos | 1.0 / 0.18 | DBBAAAABBD | p+ to VSS | 8.505 x 5.495 | IN, OUT, VSS |
| pmos_mirror_w0p645_l0p24 | sg13_lv_pmos | 0.645 / 0.24 | DBBAAAABBD | n-well to VDD | 9.835 x 5.56 | IN, OUT, VDD |
| pmos_mirror_w0p30_l0p515 | sg13_lv_pmos | 0.30 / 0.515 | DBBAAAABBD | n-well to VDD | 12.585 x 5.215 | IN, OUT, VDD |
| pmos_mirror_w1p00_l0p18 | sg13_lv_pmos | 1.0 / 0.18 | DBBAAAABBD | n-well to VDD | 9.235 x 5.915 | IN, OUT, VDD |

A is the diode, B the output. The sizes are the bounding boxes printed by
scripts/build_layout.py at commit b035979. The two first cells have the geometry they had at
commit 04496c5: their layers were compared shape for shape with klayout.db before and after the
repair. The schematics in
xschem/ are drawn apart from the layout. Ports are labelled on Metal2 in the top cell, the input
on its gate track. The six 1:1 mirrors are the smallest sizes that broke Cnt.b (W an odd number of
grid steps), M2.c1 (L an odd number of grid steps) and M1.b (L below 0.24 um) before the grid
repair, each failing its rule when drawn by the code before it (design review, rows P9 to P11).
They were drawn with 2 diode fingers then (DBBAAD) and have 4 diode and 4 output fingers since
the centroid repair (row P12).

## Sign-off of the primitives

signoff/primitives.toml runs drc, lvs and pex on the eight sample cells, a ratio-error bench on
the two first mirrors at the three corners of the locked limits file, and the four planted faults
of this step. The six repair cells have no bench. The table below is from the `make all` of the
CI run at commit 04496c5, which ended in SIGNOFF PASS with the four faults caught.

| Row | Limit | Worst value | Corner |
|---|---|---|---|
| nmos_ratio_error | -1 % to 1 % | -0.0013 % | ff_hot |
| pmos_ratio_error | -1 % to 1 % | -0.00075 % | ff_hot |

The bench drives 1 uA into the diode and holds the output at the diode's voltage. Mismatch is not
simulated in these rows.

## The enhancer's schematic

The block is xschem/psr_enhancer.sch with its symbol xschem/psr_enhancer.sym, whose only ports
are VDD, VOUT and VSS. Each group of the device table is a subcircuit with its own schematic and
symbol, instantiated once in the top cell:

| Instance | Subcircuit | Devices | Ports |
|---|---|---|---|
| xbias | psr_ctat_bias | M1 to M4, M15 to M18 (the replica clamp M1, M4 against M2 is part of the bias loop) | VDD VSS G VBN |
| xstart | psr_bias_startup | M20, M21, C1 | VDD VSS G VBN |
| xclamp | psr_output_clamp | M5, M6, M7 | VDD VC1 VC2 VOUT D7 |
| xshift | psr_level_shifter | M9, M10 | VDD VSS VC1 D7 G8 |
| xsinks | psr_current_sinks | M11 to M14 | VSS VBN VC1 D7 R11 |
| xpass | psr_pass_device | M8 | VDD VOUT G8 |
| xfilter | psr_lowpass_filter | MR1 to MR5, MC | VSS VC1 VC2 |
| xfstart | psr_filter_startup | M22 to M30, C2 | VDD VSS VBN VC1 VC2 PULSE |
| xcomp | psr_compensation | RM, CM, CC | VSS VOUT D7 R11 |
| xbleed | psr_bleeder | MB1, MB2 | VSS VOUT VBN |
| xdetect | psr_step_detector | MD1 to MD6, CH | VSS VOUT VC2 GX DX GH PULSE |
| xpull | psr_step_pulldown | MF1 to MF7, CK | VDD VSS GX VBN D7 |

Every device is a kit device (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd,
cap_cmim) at the size of xschem/psr_enhancer_sizes.spice; there is no ideal element in the block
and no m= on an instance of a project subcircuit. The nets that benches steer or probe are nets
of the top cell, so that the layout can label them: G and VBN (bias), VC1, VC2, D7, G8, R11, GX,
DX, GH and PULSE.

The schematics and symbols were drawn by `python3 scripts/draw_schematics.py` from the group
netlist xschem/psr_enhancer_groups.spice and the device table; each sheet says so, and a test
fails when the committed files differ from what the script draws. A change of a group is made in
the group netlist and drawn again.

`PYTHONPATH=src python -m andrailkit.checks.devices NETLIST` compares the netlist that xschem
writes with the device table: every device of the table must be there exactly once, with its
model, W, L and fingers, and nothing else may be; m=1 is required on every kit device and no m=
is allowed on a project subcircuit. It prints each difference and exits 1, or prints
`devices: 57 compared, no difference`. tests/cases/devices holds cases with a changed W, a
missing device and a garbled table, each of which fails.

Both start-up circuits are drawn in a first form; their benches and faults come with step 8.
In the bias start-up, C1 runs from VDD to a node that M20 (lv NMOS) turns on to pull G down while
the supply rises, and M21, an lv NMOS on VBN, discharges that node once the bias runs. In the
filter start-up, C2 lifts the input of three lv inverters while the supply rises, and M22, an lv
NMOS on VBN, discharges it once the bias runs; the inverters drive M29 and MD6 with PULSE and M30
with its complement. At the operating point both inputs sit at 0 V, PULSE is low and M30's gate
is at VDD.

The block comes up to its operating point only on a linear supply ramp from 0 V to 1.2 V in about
10 us. A slower linear ramp fails, from 20 us at ff_cold and ff_hot, from 50 us at tt and fs_cold
and from 200 us at every corner, and so does a 10 us ramp of RC shape at ff_cold, ff_hot and
fs_cold. The filter start-up pulse comes from C2 and the slope of the supply, so on such a ramp it
ends before VDD reaches 1.2 V or does not fire, and VOUT stays far below its operating point until
VC2 has charged through the pseudo-resistor.

## Benches of the enhancer

The benches are xschem testbench schematics (xschem/psr_enhancer_tb_*.sch) that instantiate the
symbol and netlist with `--bench` into build/xschem/, where signoff reads them.

| Bench | Source | Figures |
|---|---|---|
| dc | xschem/psr_enhancer_tb_dc.sch, with the post script benches/op_fallback.py | dropout_mv, iq_ua (supply current less the load), vout_v, ibias_ua, filter_offset_mv (VC1 minus VC2), hold_offset_mv (DX minus GH), vc2_release_mv, vc2_shift_mv, gh_shift_mv, fallback_ops |
| sizing | `python -m andrailkit.sizing --bench` | dropout_mv of the sizing equations at the corner, vsd7_mv, ibias_ua |

VC2 and GH hang on 1e12 to 1e14 ohm, so the dc bench does not take a single .op. It sets nodesets
on the labelled nets (VC2 from the same guess as VC1, GH from that of DX), ties VC2 to VC1 and GH
to DX through B-sources of 10^-Vtie siemens and sweeps Vtie from 0 to 18 in half decades, each
point starting from the last, with abstol and gmin at 1e-18. The figures are those of the last
point, where the ties carry 1e-18 S. vc2_release_mv is how far VC1 minus VC2 moved over the last
decade of the sweep. The sweep is then repeated with abstol and gmin at 1e-19 and reltol at 1e-4,
and vc2_shift_mv and gh_shift_mv are how far VC1 minus VC2 and DX minus GH moved (design review
R18 and L9). reltol is lowered too because the kit's PSP models do not take gmin outside gmin
stepping, so abstol and gmin alone left both figures at exactly 0 (row B8). The post script fails
every run whose ngspice log says that a transient op started or does not reach the end of its
.control section, and every run whose deck probes a net of the block that the block's netlist
does not have (an extracted net's pieces NET__* count as the net), since such a net would be a
new floating node on which the rows pass (row B9).

ibias_ua is read from a voltage that the layout labels: a copy of M18 over M17 in the testbench,
its gates on VBN and its drain held at VBN, carries the bias current. At tt with no load it reads
0.5225 uA; the sizing code's bias core at tt gives 0.522 uA (runs/sizing.md, section "Core as
drawn"), and the current of M18 itself printed in a copy of that deck with
`@n.xdut.xbias.xm18.nsg13_lv_nmos[ids]` reads 0.5225 uA as well (a scratch copy of the tt deck at
0 uA from that run, not part of CI).

The project's own rows in signoff/psr_enhancer.toml are: bias_floor (ibias_ua at least 0.25 uA,
the sizing code's floor, far above the zero-current state), vc2_decade and gh_decade (at most
1 mV) and vc2_release (at most 1 mV), each at 0 and 500 uA at every corner.

The `signoff run signoff/psr_enhancer.toml` of the CI run at commit dc8cd99 (about 9 min on 8 cores,
the planted fault included) gave, on the schematic, at the corners whose runs completed:

| Corner | dropout at 500 uA, mV | Iq at 0 / 500 uA, uA | ibias, uA | VC1 minus VC2 at 0 / 500 uA, mV | vc2_shift at 0 / 500 uA, mV |
|---|---|---|---|---|---|
| tt | 86.4 | 6.36 / 6.37 | 0.523 | -3.16 / -6.08 | 0.30 / 1.99 |
| ss_hot | 104.9 | 4.48 / 4.49 | 0.366 | 0.81 / -0.27 | 0.66 / 0.42 |
| ff_cold | 79.5 | 8.14 / 8.15 | 0.669 | -3.21 / -2.42 | 0.04 / 1.21 |
| ff_hot | 99.3 | 4.44 / 4.47 | 0.346 | 0.02 / 0.03 | 0.02 / 0.01 |
| sf_hot | 101.6 | 4.20 / 4.22 | 0.340 | 0.04 / 0.04 | 0.01 / 0.02 |
| fs_hot | 103.7 | 4.47 / 4.47 | 0.361 | 0.35 / 0.36 | 0.11 / 0.26 |

These figures hold for a die at the temperature at which the block was powered up. When the
temperature moves while the block is powered, VC2 follows VC1 only at the filter corner, so the
dropout row is missed after warming from -20 C and the psr_1k row after cooling to -20 C, at every
process, until VC2 has caught up.

At ss_cold and fs_cold the dc bench finds no operating point, and at sf_cold the repeated sweep at
reltol 1e-4 falls back to a transient op, so those runs fail. The dropout, iq and own rows therefore
stay open on the schematic (design review B1 and B8). With corner-independent
nodesets the first point of the sweep converges there, and with the sizing code's own voltages of
ss_cold as well; either way the ties can be released only to about 1e-12 S, where the solution
with GH near DX ends and ngspice falls back to a transient op, at every abstol and gmin from 1e-12
to 1e-18.

The column VC1 minus VC2 is not the block's filter offset. Below about 1e-12 S of tie, ngspice at
these tolerances resolves VC2 only to millivolts, and the negative values (VC2 above VC1) are
states that no device of the block can hold up. A deck of the design review that held VC2's
devices and their neighbours at the operating point gave +0.56 mV at tt, +0.27 mV at sf_cold and
about +0.03 mV at ff_hot (design review B7). vc2_shift shows that noise once reltol is lowered, so
the own row vc2_decade fails where it is large. The dropout carries the same error, millivolt for
millivolt, because VOUT follows VC2. The 30 mismatch samples at tt hold the dropout between 79.4
and 97.2 mV (sigma 4.02 mV, which measures the stretch row dropout_sigma on the schematic).

The sizing bench gives 94.00 mV at tt and 50 uA, against 88.35 mV from the dc bench, 6.4 % apart
(the goal dropout_hand_vs_op allows 20 %; it is judged on the extracted figures once the layout
exists).

The fault undersized_pass_dropout (tests/faults/undersized_pass_dropout.patch) draws M8 with the
8 fingers that the device table names (40 um). Its planted run in that signoff run failed only the
rows of dropout, which is all it runs: spec dropout (no layout) and dropout/schematic, where 7 of 9
runs gave no value because one of their two sweeps fell back to a transient op. The dropout that
those voided runs printed was 80.1 to 124.1 mV at every corner but ss_cold, where it read 186.5 mV
(no more than a hint, from a run that fell back), and the two runs that completed (ff_hot and
sf_hot) gave 101.4 and 103.6 mV, inside the limit. The fault can catch nothing until the dropout row passes on the clean design, so
it stands in signoff/pending (design review B4).

## Sizing of the enhancer

```
make sizing          # python -m andrailkit.sizing: writes runs/sizing.md and xschem/psr_enhancer_sizes.spice
make sizing-check    # the committed table against every budget at every corner; writes nothing
```

Both recipes set `PDK=ihp-sg13g2`; the bare command (`PYTHONPATH=src build/venv/bin/python -m
andrailkit.sizing`) needs it set by hand, and PDK_ROOT too. `--jobs N` runs N simulations at once
and refuses a count below 1. A line goes to standard error as each corner (or each candidate
length of M8 and width of M29) is done. The report and the table are checked for a writable place
before the first simulation, and both are written together at the end, so a failure leaves both
files as they were.

`andrailkit.sizing` takes device parameters from small ngspice probes of the kit's models (one
thread and one run folder each, the kit's .spiceinit copied beside the deck): the subthreshold
slope factor n, lambda at the drain voltage used, the threshold, the saturation knee, gate current
per um2 and off-state leakage per um, for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and
sg13_hv_pmos at any corner of the locked limits file. From them it computes the bias current of
equations 9 and 10 of the reference paper (section 3.3.1), beside a simulation of the bias core
that the sizes use, and the dropout of equations 14 and 15 (section 3.3.2). The mirror currents
are simulated, not taken from nominal ratios: the NMOS sinks are self-cascodes mirrored from M17
and M18, and M10 mirrors the M5 over M6 composite, each read at the drain voltage that the clamp
leaves it. The core as drawn (the bias core, M5 and M6, the string and MC, M7, the sinks, M9,
M10, M8, the compensation, the bleeder and the load-step path, without the start-up circuits) is
also simulated as one netlist (`andrailkit.sizing.core`) at 0, 50 and 500 uA with the 50 pF
load: its operating point; its PSR at 1 kHz split into paths by giving the bias core, the clamp
and M8 a supply each and running the .ac of one at a time, with a second run in which a DC source
takes the place of M7's sink; its loop gain, broken at M8's gate by Tian's method
(`andrailkit.sizing.loop`); and a load step from 0 to 500 uA in 1 us, held 20 us and released
(`andrailkit.sizing.step`).

The sizing code holds fourteen budgets at all nine corners. From the core as drawn: the bias
core (least I_B at least 0.25 uA), the PSR paths (the whole PSR at 1 kHz at most -33 dB, 3 dB
inside the psr_1k row), the dropout and quiescent current as drawn (the dropout and iq rows), the
phase margin (at least 50 degrees at 0, 50 and 500 uA, 5 degrees inside the phase_margin row),
the undershoot (at most 50 mV, 10 mV inside the undershoot row) and the ringing 20 us after the
release (at most 2 mV peak to peak). From
the probes of each part: the filter offset, the switch conduction of the filter start-up, the
filter corner, the pass headroom, M8's width from both ends and the quiescent current by branch.
It sizes M3 for a 0.5 uA bias and M5 for a 95 mV dropout at tt, L8 from a sweep of lengths, W8
between its two width bounds and M29 from a sweep of widths, and writes the device table that
the schematics of step 6 take their values from (a generated file; do not edit it).

M3's well is on VDD and M19 is left out. The paper's M19 pulls M3's well 0.62 to 0.82 V below
its source and breaks the iq row at the cold corners (design review R13); with the well on VDD
the bias current keeps its floor at every corner instead.

A budget that analysis and three recorded attempts show out of reach goes into
src/andrailkit/sizing/listed_misses.toml with its best figure, its attempts and the row of the
specification it keeps open. `make sizing-check` prints the listed misses and fails on a miss
that is not listed, on a listed budget that is now met and on a listed name that matches no
budget. It holds one entry: the undershoot, 65.0 mV at ss_hot and 53.9 mV at fs_hot. The
specification's undershoot row is open at ss_hot, and at tt for a step soon after
power-up, while GH still sits below DX.

The loop is compensated by RM (rppd, about 7 kOhm) and CM (3.2 pF) from D7 to VOUT and by CC
(2.5 pF) from VOUT into the source of M12. A bleeder of 3.5 units of the M17 over M18 reference on
VBN (1.5 to 3.5 uA) raises gm8 at no load for phase margin. The load-step path answers the step
faster than the sink of M7 can slew D7, with no static current beyond a replica of M7:

| Part | Devices | Function |
|---|---|---|
| detector | MD1 to MD6, CH | MD1 copies M7 from VC2 and VOUT; MD2 holds 12/13 of MD1's current on CH, and GX falls once MD1 carries less; MD5 is the slow path that sets GH on DX at rest, MD6 sets GH on DX during the filter start-up pulse |
| pull-down | MF1 to MF7, CK | MF1 (sg13_hv_pmos, so that it stays off at ff_hot) inverts GX; MF3 and MF4 mirror its current onto D7 into the bucket CK; MF5 holds the pull-down off while CK is charged, MF6 and MF7 empty it |

GX rests one VSG of MD4 above DX. It must sit high enough at ff_hot that MF1 does not leak into
the pull-down, and low enough at ss_hot that GX reaches MF1's threshold early in the step, and
no size of MD4 gives both; runs/loop_study.md holds the attempts. The detector's slow path sets
GH only at rest: in the core GH is tied to DX by 1e10 ohm for the operating point. After
power-up, the precharge through MD6 during the filter start-up pulse leaves GH below DX, and MD5
then moves it only by leakage, so the load-step path is weaker at first than the sizing code's
step shows.

The filter start-up closes the pseudo-resistor string with one precharge pair from VC1 to VC2:
M29 (sg13_hv_nmos, gate at VDD while on) and M30 (sg13_hv_pmos in the string's n-well on VC1,
gate at 0 V while on). The switch budget assumes the pulse below, which the pulse generator of
step 8 must deliver at every corner.

| Pulse | Value |
|---|---|
| gate of M29 while on, and after | VDD, then 0 V |
| gate of M30 while on, and after | 0 V, then VDD |
| least width, counted from VDD reaching 1.2 V | 20 us |
| turn-off edge assumed | 1 ns |
| VC1 minus VC2 left 1 us after the pulse | at most 2.5 mV, and with the leakage offset at most 5 mV |

The precharge deck starts with MC empty: VC2 is held at ground by 1 S through the operating point
and let go over the first 2 ns, and the run fails when VC2 starts more than 1 mV from ground or
when ngspice falls back to a transient op (design review Z22). Every deck of the sizing code fails
on such a fallback. M29's width is the one of least worst filter offset among the widths whose
precharge still meets 2.5 mV with 70 % of the clamp current; 1.0 um is the narrowest that does,
and it leaves the filter offset 0.22 mV inside its budget at ss_cold (row Z23).

runs/sizing.md is the report of the last `make sizing`, with the command and commit at its head
(931000f). In that run every budget but the undershoot is met at every corner. The PSR at 1 kHz
of the core as drawn is -33.5 dB at worst (ff_hot, 500 uA), the phase margin at least 51.4
degrees (ff_hot, 0 uA), the undershoot 32.7 to 65.0 mV (ss_hot), the ringing at most 0.07 mV
(sf_hot), the least bias current 0.339 uA (sf_hot), the dropout as drawn at most 105 mV (ss_hot)
and Iq at most 8.80 uA (ss_cold, of which the bleeder is 3.51 uA). M8 is 210 um at L = 0.2 um,
M29 is 1.0 um, MC is 52 by 52 um, the worst filter offset is 4.78 mV at ss_cold (mostly M29's
drain junction), the worst precharge residual 1.40 mV (sf_cold), the pass headroom 67 mV
(ss_cold) and the branch sum of the quiescent current 8.76 uA. The fault width of
undersized_pass_dropout is 8 fingers of 5 um (half of the 84.6 um that carries 500 uA within the
150 mV dropout limit at ss_cold). `make test` runs the same evaluation on the committed table
(tests/test_sizing_run.py). The cap_cmim of the block is now MC (2704 um2), CM (2116 um2), CC
(1681 um2), CK (676 um2) and CH (256 um2), 7433 um2 in all, so the capacitors must be placed over
the devices in the layout of step 11.

runs/loop_study.md records the attempts that led to the loop: the topologies of the load-step
path on scratch decks at c70db10 (runs/loop_study/, as run) and the sweep of MD4 with
`PYTHONPATH=src build/venv/bin/python scripts/loop_study.py CORNERS VARIANTS` on the core as
drawn. Neither is part of CI.

runs/psr_study.md records the attempts that led from the step-3 table to these sizes, each with
its worst PSR and its paths there, and the supply sensitivity of the bias current with and
without an ideal mirror in place of M15 and M16. It is written by
`PYTHONPATH=src build/venv/bin/python scripts/psr_study.py --jobs 6` (531 s on 8 cores at
597586b; not part of CI) from the step-3 table kept in runs/psr_study/step3_sizes.spice. It runs
only from a checkout of that commit, because the step-3 table holds none of the devices that
step 5 added.

Three choices depart from the plan's wording and are recorded in doc/design_review.rst (rows Z1,
R20 and Z9): M7, M29, M30 and the replicas of M5 and M7 are thick oxide, because the thin-oxide
gate current of an lv M7 or lv switches, times the string's resistance, moves the filtered node
by volts; the pseudo-resistor units and M30 share one n-well on VC1, so that their junctions do
not drive current through the string; and every NMOS mirror is a self-cascode on one gate net,
so the sinks need no bias branch of their own.

Under signoff, `python -m andrailkit.sizing --bench` is the command of the bench named sizing
(step 6): it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the corner and $SIGNOFF_ILOAD, and prints
`dropout_mv = N` from the device table, or exits non-zero.
