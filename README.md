# iguardmatch

iguardmatch is a Python library that draws matched layout primitives for the
IHP SG13G2 process and, from them, the double-tail clocked comparator of a
3-bit streaming flash converter. Every view is generated from source: Python
writes the schematic netlists through Jinja2 templates and writes Magic Tcl
that paints each layout against the kit's Magic technology file. Magic, run in
batch mode, writes the GDS.

This release holds the primitive library: the MOS finger array, the
substrate and n-well guard rings, the differential pair (interdigitated, or
common centroid in one or two rows), the current mirror (1:N, with an
optional cascode row), dense rows whose units share diffusion under low
shields, and a row of several mirrored groups. The user guide's page Primitives describes every
generator and its parameters. The comparator's schematic is drawn, with
either input stage (the split-tail stage, or the plain stage: an NMOS pair,
with a PMOS pair that takes over at low thresholds), and its offset, delay and
output-level benches run under signoff on that schematic at every corner, the
output levels also on mismatch samples.

The comparator is specified for thresholds (its input common mode) from 0.3
to 0.9 V. Over that range the schematic holds its outputs at logic levels for
inputs 100 mV or more from the threshold at every corner, and on 10 mismatch
samples at tt, ss_cold, ss_hot and fs. It decides the 1 mV input after a
full-scale input of the opposite sign wrongly at ss_cold at 0.3 and 0.9 V. A
3-bit flash over 0 to 1.2 V would also place thresholds at 0.15 and 1.05 V.
In runs of the level and delay benches at 0.15 V on the schematic (outside
signoff), the outputs reached logic levels at every corner, and the 1 mV
decisions after a full-scale input went wrong at ss_cold and fs (at tt the
-1 mV decision was right in sign only, at -0.09 V).

Its layout and its energy, kickback and noise benches are not built yet, so
each of its rows stands in `signoff/pending`. The schematic already misses
two of those rows. Its energy per decision, counting VDD, the 5 uA bias and
the CLK pin, is 164.3 fJ at ff_hot and 0.6 V against 150 fJ. Under
full-scale steps at INP, INN behind 10 kohm and 200 fF leaves the threshold
by more than 10 mV at ff_hot, ff_cold and fs at 0.3 V, at ff_hot and
ff_cold at 0.6 V, and at every corner at 0.9 V. `signoff/pending` names the
runs. The user guide's page "Comparator benches" describes the benches and
gives their figures.

The sizing code of the comparator reads the kit's mismatch
coefficients at run time, sweeps sg13_lv_nmos and sg13_lv_pmos into
operating-point tables at every corner of the specification, and holds four
predictions (offset sigma of a pair, ratio sigma of a mirror, regeneration
time constant of a latch, settling time constant of a diode-loaded node), each
compared with ngspice at one point. For the comparator it predicts the
kickback at INN, the offset sigma of each device group, the preamplifier's
residue after a full-scale input, the delay and the energy per decision, each
compared with a run of the comparator's schematic. `make size` searches a
fixed list of candidates of both input stages with these predictions and the
floorplan's area, confirms the best on the schematic and writes the chosen
point into designs/comparator.toml. No candidate meets the binding rows
together, and the user guide's page Sizing says by how much and why.

`make` also draws the comparator's rows, unwired, as the floorplan cell
igm_comparator_floorplan, and measures its bounding box, which is the area
that the sizing search scores. It fails where the floorplan uses a dense
drawing that no signed-off cell covers. The page Sizing gives the row plan
and the figure of the present point.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT` (the folder that holds
`ihp-sg13g2`), Magic, Netgen, KLayout, ngspice, GNU Make and Python 3.11 with
the packages of `pyproject.toml`. You also need `signoff`, the sign-off command
of this project. It runs the kit's KLayout DRC deck, Magic and Netgen LVS,
Magic R and C extraction and the benches, and compares the project's copy of
the specification with the locked one. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, which is not a sign-off.

    pip install -e ".[test]"
    make             # operating-point tables, every layout, netlist and testbench, into build/
    make test        # unit tests, geometry test, then signoff run on every configuration
    make crosscheck  # the kit's mismatch coefficients and the four sizing cross-checks
    make comparatorchecks  # the comparator's predictions against ngspice
    make startpoint  # figures of the sizing search's starting point, both input stages
    make floorplan   # the comparator's rows as the floorplan cell, and its box against the area budget
    make size        # the sizing search: candidates, confirmation, the chosen point into designs/comparator.toml

`make test` is the test command, and `.ci/run` calls it after it installs the
packages. It prints `signoff/pending` at the end.

The requirements allow a KLayout (klayout.db) emitter for an installation
without a Magic technology file. The kit ships one, so that emitter is not
built.

## Cells

| Cell | Generator | Contents |
|---|---|---|
| igm_fingers_n | finger array | sg13_lv_nmos, 4 fingers of 1 um by 0.13 um, a dummy at each end, substrate tap row |
| igm_fingers_p | finger array | sg13_lv_pmos, 4 fingers of 2 um by 0.5 um, a dummy at each end, n-well tap row |
| igm_ring_substrate | substrate ring | sg13_lv_nmos, 2 fingers of 2 um by 0.5 um with end dummies, inside a p+ tap ring |
| igm_ring_nwell | n-well ring | sg13_lv_pmos, 3 fingers of 1 um by 0.13 um with end dummies, inside an n+ tap ring in NWell |
| igm_pair_centroid | pair | sg13_lv_nmos, 4 fingers of 2 um by 1 um a device, units A B B A, inside a p+ ring |
| igm_pair_interdigitated | pair | the same devices, units A B A B |
| igm_pair_centroid_rows | pair | the same devices in two rows, A B over B A |
| igm_pair_centroid_p | pair | sg13_lv_pmos, 2 fingers of 1 um by 0.13 um a device, two rows, separate sources, inside an n+ ring |
| igm_mirror | mirror | sg13_lv_nmos, 1:2, reference of 2 fingers of 2 um by 1 um, units O R O, inside a p+ ring |
| igm_mirror_cascode | mirror | the same mirror under a cascode row of the same units |
| igm_fingers_n_wide | finger array | sg13_lv_nmos, 8 fingers of 4 um by 0.26 um, two dummies at each end |
| igm_ring_substrate_wide | substrate ring | a 0.6 um band around 4 fingers of 4 um by 0.5 um |
| igm_pair_centroid_large | pair | sg13_lv_nmos, 8 fingers of 4 um by 0.5 um a device, two dummies at each end |
| igm_mirror_p | mirror | sg13_lv_pmos cascode mirror, 1:4, reference of 2 fingers of 1 um by 0.5 um |
| igm_pair_dense | pair | sg13_lv_nmos, 2 fingers of 1 um by 0.5 um a device, two rows A B over B A, units sharing diffusion, low shields |
| igm_row_latch | row of groups | sg13_lv_nmos latch pair (0.6 um by 0.13 um) and reset pair (1.2 um by 0.2 um) in one mirrored row, C C A B D D |
| igm_fingers_n_narrow | finger array | sg13_lv_nmos, 2 fingers of 0.15 um by 0.5 um, each contact in a pad of Activ |
| igm_row_latch_wide | row of groups | the latch row with a reset pair of 1.8 um in three 0.6 um fingers |

The parameters of each cell are in `designs/primitives.toml`, and the user
guide's page Primitives describes every key. Every port is labelled on metal in the
top cell.

| Port | Layer | Net |
|---|---|---|
| G | Metal1 | gate bar under the row (finger array and ring cells) |
| D, S | Metal2 | drain and source buses above the row |
| GA, GB | Metal1 | gate bars of the pair's devices A and B |
| DA, DB | Metal2 | drain buses of A and B |
| S, or SA and SB | Metal2 | source buses of the pair |
| IN, OUT | Metal2 | the mirror's reference drain (also its gate) and output drain |
| S | Metal2 | the mirror's source bus |
| VSS or VDD | Metal1 | tap row or ring, which is also the body |

Dummy gates are tied to the body rail (VSS for NMOS, VDD for PMOS), as is the
outer diffusion of each end dummy. A dummy that shares a diffusion with a
signal net is a real device that is held off, so it appears in the schematic
netlist.

## Layout

    python -m iguardmatch build [CELL ...]     # build/netlist, build/tcl, build/mag, build/gds
    python -m iguardmatch.geomtest --designs designs/primitives.toml

A cell is a set of rectangles on Magic layer types, labels and instances, in
integer nanometres on the 5 nm grid. An off-grid coordinate, an unknown layer,
an empty rectangle or a Magic run that reports an error stops the build with a
message and leaves no GDS for that cell. Every rule value that the generators
use is kept once in `iguardmatch/layout/rules.py` under its name in "SG13G2 Layout
Rules", and a size below a rule is refused with that rule's name.

The geometry test reads the GDS alone with klayout.db. It finds each gate
(GatPoly over Activ), traces the nets from the port labels, and groups gates
that share a gate net and a pair of diffusion nets into devices. A gate on the
body rail is a dummy. The test fails when a row that has dummies, or a cell
that is declared with dummies, lacks a dummy at either end, when a dummy
belongs to no row, when a guarded cell holds no closed tap ring, and when a
MOS of a guarded cell lies outside a closed ring of its own tap type. For a
common-centroid cell it also fails when the devices' centroids lie more than
one grid (5 nm) apart, when the dummies' centroid lies more than one grid from
theirs, or when the cell yields fewer than two devices. A common-centroid
mirror is checked for each gate net, so the reference and output devices on
one gate must share a centroid.

With `--designs`, each cell's devices are also compared with those that its
generator writes into the schematic netlist: their count, type, gate net,
diffusion nets, fingers, summed finger width and gate length. Internal nets
without a label are matched to the declared ones by trying every assignment
(at most six such nets a cell). A gate shorted to the rail on all three
terminals is left out on both sides, because LVS drops it. The test also fails
on a gate whose diffusion does not fit its well (n+ inside NWell, or p+
outside it), on a design entry that is missing or cannot be read, and on a cell
named with `--cell` that the design file does not hold.

## Benches

`make benches` renders the testbench decks from templates/ into
build/benches/. The pair bench (pair.sp) finds, by bisection, the input at
which both precharged drains of each pair cross 0.6 V together, and prints
`offset_centroid_uv` and `offset_interdigitated_uv`. The mirror bench
(mirror.sp) feeds each mirror 5 uA, holds its output at the voltage of its
input and prints the output over twice the reference, less one, in percent,
as `error_pct` and `error_cascode_pct`. The stand-in tests run both benches on
behavioural cells with a known imbalance under ngspice.

The comparator's offset bench (offset.sp) prints `offset_mv` and `confirmed`,
its delay bench (delay.sp) prints `delay_ps` and `correct`, and its level bench
(levels.sp) prints `levels_ok`, 1 when both outputs are logic levels at every
decision sample with INP held 100 and 300 mV either side of the threshold.
Their stand-in is a behavioural comparator with a set offset, delays, memory,
first decision and output levels, in `tests/cases/comparator_standin.sp`.

    python -m iguardmatch.balance NETLIST CELL DA DB    # drain capacitance balance
    python3 scripts/side_by_side.py                      # finger array beside the kit's generator

The second command draws one device with the finger array and with the kit's
Magic generator, times both and runs DRC on both. Its report is the user
guide's page "Finger array beside the kit's generator".

## Sign-off

`signoff/primitives.toml` includes the locked `signoff/primitives.limits.toml`,
which is copied from the shared lock with

    rsync -rl --exclude pending ../shared/lock/ .

and lists the primitive cells with resistance and capacitance extraction
(`parasitics = "rc"`), the pair and mirror benches, and the faults.
`signoff/comparator.toml` does the same for the comparator, which has no
layout yet, so each of its rows is held on the schematic as the item
ROW/schematic.
Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project before it rebuilds the layout.
