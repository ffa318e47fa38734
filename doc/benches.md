# Comparator benches

The offset and delay rows of the comparator rest on two testbenches. `make
benches` renders them from `templates/offset.sp.j2` and `templates/delay.sp.j2`
into `build/benches/offset.sp` and `build/benches/delay.sp`. Each deck
instantiates `igm_comparator`, takes its supply from `{vdd}` and its threshold
from `{vcm}`, and prints its figures as `name = number`. signoff supplies the
models, temperature, seed and the cell's netlist, so the decks carry none of
their own. `signoff run signoff/comparator.toml` runs them on the schematic
netlist (`build/netlist/igm_comparator.spice`) until the layout exists, and
on the extracted netlist after that, unchanged.

Both benches use the same set-up.

| Item | Value |
|---|---|
| INN | `{vcm}`, stiff |
| CLK | 0 to VDD, 20 ps edges, high in the second half of each 2 ns cycle |
| IBIAS | 5 uA from VDD |
| Load | 5 fF on OUTP and on OUTN |
| Decision | v(OUTP) - v(OUTN), 50 ps before CLK falls |
| Time step | 2 ps, at most 10 ps (offset) or 5 ps (delay) |
| Options | reltol=1e-3, abstol=1e-12, vntol=1e-6, Gear integration |

## Offset bench

The offset is the differential input at which the decision changes, taken at
the second evaluation after a reset, because the first evaluation starts
from a state that streaming operation never has. The bench finds it in four
steps:

1. A ramp on INP of 10 mV a cycle from -60 to +60 mV (13 cycles, never reset)
   finds the two neighbouring levels between which the decision goes from
   OUTN to OUTP. It must change exactly once.
2. Seven bisection steps halve that 10 mV interval down to 78 uV. Each step
   sets the input by `alterparam`, resets, runs two cycles and takes the second
   decision.
3. If the bisection ends next to an edge of the interval, one more step
   decides at the edge itself. It must not decide against the ramp there.
4. From a reset, two cycles at the offset plus 0.1 mV and two at minus 0.1 mV
   must give OUTP and OUTN at their second decisions.

The bench prints `offset_mv` and `confirmed` (1 when step 4 holds). It
prints no offset when the ramp does not change exactly once, or when the edge
step decides against the ramp, so the row fails on a missing figure. It also
prints `ramp_changes`, `interval_low_mv`, `bisection_mv` and `edge_decision`
for diagnosis. A run takes 31 cycles, and 33 with the edge step.

Step 3 is needed because an end next to an edge says only that the offset
lies within one bisection step of that edge, or beyond it. The nominal cell
sits within microvolts of 0 mV, which is a ramp level. In a first version
without step 3, every nominal run at tt, ss_cold and ff_hot, at each of the
three thresholds, ended next to 0 mV and printed no offset, although the ramp
had decided OUTN at 0 mV and every bisection step OUTP from 0.078 mV on. With the ramp moved to half a step off
zero, one of 40 mismatch samples (seed 1, offset 5.04 mV) met the same fate
at the +5 mV level. Both runs are from `signoff sim` on the schematic at tt.
The edge step at 0 mV of the nominal cell is left undecided (outputs within
microvolts of each other), so an undecided edge step counts as agreeing.

### Stand-in

`tests/cases/comparator_standin.sp` is a comparator made of behavioural
sources, switches and two delay lines, a test circuit only. It samples
v(INP) - v(INN) against its offset at CLK rising, drives OUTP or OUTN a set
delay after CLK rises, and drops both when CLK falls. Its parameters are the
offset, the delay of each output, a memory that moves the offset toward the
previous decision, and an extra offset at the first decision after a reset.
`tests/test_comparator_benches.py` runs the rendered benches on it.

| Stand-in | Hand value | Bench |
|---|---|---|
| offset +0.73 mV | 0.7421875 mV, confirmed | 0.742187 mV, confirmed = 1 |
| offset -0.73 mV | -0.7421875 mV, confirmed | -0.742188 mV, confirmed = 1 |
| offset +0.73 mV, first decision +2 mV | 0.7421875 mV, confirmed | 0.742187 mV, confirmed = 1 |
| the same, bisection patched to take the first decision | 2.6953125 mV, not confirmed | 2.69531 mV, confirmed = 0 |
| offset +0.03 mV | 0.0390625 mV after an edge step that decides OUTN | 0.0390625 mV, confirmed = 1 |
| offset -1 mV, memory 2 mV | ramp sees +1 mV, the reset steps -3 mV, so no offset | no offset, edge step OUTP |
| offset +70 mV and -70 mV | no change in the ramp, no offset | ramp_changes = 0, no offset |

The hand values follow the bisection by hand. For +0.73 mV the ramp changes
between 0 and +10 mV, and the mids 5, 2.5, 1.25, 0.625, 0.9375, 0.78125 and
0.703125 mV end in [0.703125, 0.78125] mV. The patched copy of the bench is a
deliberate test bug (`tests/cases/offset_first_decision.patch`) that the test
applies to a copy of the rendered deck.

## Delay bench

INP sits at 0 V for three cycles and switches, in 20 ps (the parameter
`edge`) from the CLK falling edge, to the threshold plus 1 mV for one cycle, then to 1.2 V for three
cycles and to the threshold minus 1 mV for one cycle, in one transient of 8
cycles. The bench prints `correct` (1 when the first 1 mV decision is OUTP
and the second OUTN). Only then it prints the delay of each sign, from CLK
rising through VDD/2 to the rising output through VDD/2, and `delay_ps`, the
larger of the two. A wrong decision prints no delay, so the delay row fails
on a missing figure. The row decision_after_full_scale_slow_edge runs the
same deck at 0.6 V with 50 ps edges, which a sample-and-hold in front of the
comparator may well give. No requirement sets the edge. A slower edge leaves
less of the equaliser pulse after INP has crossed the threshold. At ss_cold
and 0.6 V the least overdrive that the -1 mV decision after 1.2 V takes right
lies between 0.8 and 0.9 mV with 50 ps edges and between 0.6 and 0.7 mV with
20 ps edges, against 0.9 to 1.0 mV and under 0.8 mV on the cell with the tail
bypass. A step that starts 25 ps after the CLK falling edge turns that
decision wrong on both cells (runs of the delay bench outside signoff, not
kept).

On the stand-in with delays of 180 ps (OUTP) and 140 ps (OUTN), the bench
prints 180 and 140 ps and `delay_ps` = 180 ps, and with the delays exchanged,
140, 180 and 180 ps. A stand-in with a memory of 5 mV decides both 1 mV
inputs wrongly and prints `correct` = 0 and no delay.

## Output-level bench

The offset and delay benches read only the sign of OUTP - OUTN, so they
cannot tell a decision from two outputs left between the rails. The level
bench (levels.sp) holds INP at the threshold minus 300 and 100 mV and plus
100 and 300 mV, each for 12 cycles from a reset, and reads both outputs at
every decision sample. The winning output must lie above 0.7 VDD and the
other below 0.3 VDD at all 48 samples. The bench prints `levels_ok` (1 when
they do), the least margin to either limit as `level_margin_mv` (negative
where a limit is broken), each case's margin and its outputs at the last
sample, and the highest level of the losing output during each evaluation
as `loser_peak_*_v`, which no row holds. The row
output_levels_threshold_range holds it at 0.3 and 0.9 V at every corner.

The same deck with 3 cycles a case (levels_short.sp, 12 decision samples)
serves the row output_levels_mismatch, which holds it on each of 10 mismatch
samples at tt, ss_cold, ss_hot and fs, at 0.3 and 0.9 V. The specification
holds mismatch at tt only, but every chip carries mismatch, and a comparator
must decide an input 100 mV from its threshold at every corner. ss_cold is
where the NMOS pair has the least headroom at 0.3 V, and ss_hot, fs and tt
show whether the cell holds across temperature and the skewed corner. The row
takes 80 runs, so its deck is the short one.

| Stand-in | Hand value | Bench |
|---|---|---|
| winning OUTP at 0.71 or 0.69 VDD | +12 or -12 mV | +12 or -12 mV, `levels_ok` 1 or 0 |
| winning OUTN at 0.71 or 0.69 VDD | +12 or -12 mV | the same |
| losing OUTN or OUTP at 0.29 or 0.31 VDD | +12 or -12 mV | the same |
| OUTP wins at 0.75 VDD, OUTN at 0.72 VDD, then exchanged | 24 mV, from the OUTN cases, then from the OUTP cases | 24 mV |
| first decision after a reset 150 mV off | -840 mV at the first sample of the +100 mV case | -840 mV, `levels_ok` 0 |

The stand-in takes the winning and losing levels of each output as
parameters (hip, hin, lop and lon, fractions of the supply). The bench runs
at a 2 ps step, at most 2 ps, because a cell whose outputs drift between the
rails over the held cycles depends on the step. Such a cell is the chosen
point with its NMOS pair alone, as it was before its tail bypass and its PMOS
pair. At ss_cold and 0.3 V with INP 300 mV below the threshold its least
margin was +56.2 mV at most 10 ps, -20.3 mV at 5 ps and -69.4 mV at 2 ps,
against -67.6 mV with the fine step and tolerances below (runs of `levels.sp`
outside signoff, not kept). A run takes about 28 s of CPU on the schematic.

## Time step

`tests/test_bench_step.py` runs both benches on the nominal schematic of
point B3 at tt once with the step and options above and once with a 0.5 ps step, at most 1
ps, and reltol=1e-4, abstol=1e-13 and vntol=1e-7. The offset must agree
within one bisection step (78 uV) and the delay within 2 ps.

| Bench | Threshold | Chosen step | Fine step |
|---|---|---|---|
| offset | 0.6 V | +0.0390625 mV | +0.0390625 mV |
| delay | 0.9 V | 265.48 ps | 266.43 ps |
| delay | 0.6 V | no delay (correct = 0) | no delay (correct = 0) |

The level bench is held against the fine step on the cell with its NMOS
pair alone (tests/cases/pmos_path_removed.patch, applied to a copy of the
templates) at ss_cold and 0.3 V, INP 300 mV below the threshold, where the step
matters: both runs must fail the limits and agree within 5 mV. They gave
-69.41 mV at the chosen step and -67.60 mV at the fine one.

With at most 10 ps the delay bench gave 263.66 ps, 2.77 ps short of the fine
run, so it runs at 5 ps. At 0.6 V point B3 decides wrongly after full scale
with either step, and that case stays in the test as an expected failure.
In these runs the offset bench took 0.13 to 0.20 s of CPU a nanosecond of
transient on the schematic, the delay bench at its 5 ps step 0.26 to 0.29 s,
and the fine runs 1.3 to 1.5 s.

## Cross-check by input steps

`iguardmatch/offset_check.py` holds the bench's offset against a second
simulation. One transient from a reset, never reset again, steps INP to the
reported offset plus 0.2, minus 0.2, plus 0.5, minus 0.5, plus 1 and minus
1 mV, two cycles each, and takes each second decision. Every step above the
offset must give OUTP and every one below OUTN. `tests/test_offset_check.py`
runs it on the schematic of point B3 (tests/cases/comparator_b3.toml) at tt
and 0.6 V, with XMP1 and then XMP2 10% wider (4.4 um fingers against
4.0 um). These are test cases, not faults.

| Test case | Offset | +0.2 | -0.2 | +0.5 | -0.5 | +1 | -1 (mV) |
|---|---|---|---|---|---|---|---|
| XMP1 wider | -4.1016 mV | OUTP | OUTN | OUTP | OUTN | OUTP | OUTN |
| XMP2 wider | +4.1016 mV | OUTP | OUTP | OUTP | OUTN | OUTP | OUTN |

The offsets have opposite signs, but the -0.2 mV step of the XMP2 case
decides OUTP, right after the +0.2 mV step. The test stays in as a listed
expected failure. Probe runs of that case (not kept) put the threshold after
an OUTP decision 0.20 to 0.25 mV below the bisected offset, and after an
OUTN decision less than 0.05 mV above it. A constant input 0.2 mV below the
offset held for 16 cycles never flipped, so this is a memory of the previous
decision and not a drift. Point B3 therefore has about 0.2 mV of
hysteresis in streaming operation, which the bench's second-decision offset
does not show.

## Figures at seven corners

These figures are from `signoff run signoff/comparator.toml` at commit
a79fc6b, on the schematic of the point that the sizing search chose at commit
27770c0 (the plain stage, candidate plain+all of the page Sizing) with the
PMOS pair of the page Sizing. The offset figures are from signoff's
`spec/values.csv`. The delays and the level margins are printed in the run
logs of the same run, because the delay rows have no value where a decision
is wrong. A dash is a delay that was not printed because a decision was wrong.

| Corner | Offset 0.3 / 0.6 / 0.9 V (mV) | Confirmed at 0.6 V | Decisions after full scale 0.3 / 0.6 / 0.9 V | Delay 0.3 / 0.6 / 0.9 V (ps) | Delay at 0.6 V, 50 ps edges (ps) | Level margin 0.3 / 0.9 V (mV) |
|---|---|---|---|---|---|---|
| tt | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 268.3 / 271.9 / 291.0 | 272.4 | 360.0 / 360.0 |
| ss_cold | +0.039 / +0.039 / +0.039 | 1 | wrong / right / wrong | - / 371.6 / - | 385.4 | 360.0 / 360.0 |
| ss_hot | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 347.3 / 361.8 / 384.3 | 362.3 | 360.0 / 360.0 |
| ff_cold | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 197.9 / 194.3 / 208.4 | 195.0 | 360.0 / 360.0 |
| ff_hot | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 232.0 / 237.8 / 248.9 | 238.2 | 359.9 / 359.9 |
| sf | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 235.0 / 239.3 / 258.9 | 239.8 | 360.0 / 360.0 |
| fs | +0.039 / +0.039 / +0.039 | 1 | right / right / right | 318.9 / 313.3 / 337.4 | 314.0 | 360.0 / 360.0 |

Every nominal offset is +0.039 mV, the middle of the last bisection step
above 0 mV, after an edge step left undecided at 0 mV. The offset bench reads
only the sign of OUTP - OUTN. Every decision with 50 ps input edges at 0.6 V
is right. At ss_cold the -1 mV decision after full scale is wrong at 0.3 and
0.9 V, with OUTP - OUTN at +1.20 V at the sample, and the +1 mV decision
after 0 V is right at both (+1.07 V at 0.3 V). In the level runs the losing
output rose to at most 0.42 V during an evaluation (ff_hot at 0.9 V) before
it fell. At ss_cold and 0.3 V, INP held 2 mV above or below the threshold for
12 cycles gave full logic levels (margin 357.4 mV), and the losing output
rose to 0.61 V during the evaluation, so the outputs must be read at the
decision sample and not while CLK is high (runs of the level bench outside
signoff, not kept; with the tail bypass the outputs ended at 0.41 and 0.86 V).

Over 10 mismatch samples (seeds 1 to 10) the level margin is at least
359.97 mV at tt, ss_cold, ss_hot and fs at 0.3 and 0.9 V (row
output_levels_mismatch). With the tail bypass that the PMOS pair replaced, 5
of the 10 samples decided OUTP with INP below a 0.3 V threshold at ss_cold,
because the starved NMOS pair left only 5 to 14 mV between AN and AP and the
latch stage's own offset outweighed it. With the PMOS pair, INP held 100 mV
below the threshold for 12 cycles leaves +11.4 to +34.2 mV between AN and AP
before the last evaluation (runs outside signoff, not kept).

Over 40 mismatch samples (seeds 1 to 40) at tt and 0.6 V, sample 17 prints no
offset. Its second decisions from a reset go to OUTP down to the 0 mV ramp
level, where the streaming ramp decided OUTN, so its offset lies within the
cell's streaming hysteresis of that level and the bench refuses it. The
other 39 give a mean of -0.63 mV and a sigma of 5.81 mV, and each is
confirmed. The PMOS pair changed the device list, so the kit drew every
sample again. At 0.6 V the PMOS pair and its fold carry under 4 nA, and their
devices add under 16 nA to AN or AP at any corner (page Sizing), so the change
against the earlier draw with the tail bypass (mean -0.75 mV, sigma 6.67 mV
over 39 samples, sample 9 refused) is mostly that of the draw.

| Row | Limit | On the schematic |
|---|---|---|
| offset_systematic | within +-1 mV | met at every corner |
| offset_systematic_threshold_range | within +-1 mV | met at every corner |
| offset_mean | within +-1 mV | no value: sample 17 gives no offset (-0.63 mV over the other 39) |
| offset_sigma | at most 5 mV | no value: sample 17 gives no offset (5.81 mV over the other 39) |
| offset_sigma_stretch | at most 3 mV | the same |
| offset_confirmed | 1 | met |
| offset_confirmed_mismatch | 1 | no value for sample 17; the other 39 are confirmed |
| delay | at most 300 ps | missed: 371.6 ps at ss_cold, 361.8 ps at ss_hot, 313.3 ps at fs |
| delay_threshold_range | at most 300 ps | missed: ss_cold wrong at 0.3 and 0.9 V, up to 384.3 ps |
| decision_after_full_scale | 1 | missed: 2 of 21 wrong |
| decision_after_full_scale_slow_edge | 1 | met at every corner |
| output_levels_threshold_range | 1 | met at every corner |
| output_levels_mismatch | 1 | met on every sample at the four corners |

Point B3, which the design file held before the search, gave at commit 85a626f
an offset sigma of 4.25 mV and a mean of -0.29 mV, decided wrongly in 11 of
21 cases (every time the -1 mV decision after 1.2 V, which went to OUTP), and
took 333.9 ps at ss_hot. Every row stays open until the layout exists, and the
missed schematic items stand in `signoff/pending` with the figures above.

## Faults

| Fault | Patch | Must fail | Outcome |
|---|---|---|---|
| preamp_input_wider | XMP1 of either input stage in fingers 15% wider | offset_systematic | caught, -3.09 to -5.66 mV over the corners (B3: -4.41 to -7.62 mV) |
| tail_halved | first-stage clocked tail 0.5 um instead of 1.0 um | delay | miss, because the delay item already fails on the clean cell |
| sense_removed | the sense device XMS left out of the schematic, so that the PMOS pair gets no tail current | output_levels_threshold_range | miss: the row still holds, with 80.4 mV of margin at ss_cold and 0.3 V. The row output_levels_mismatch fails on a patched copy (`signoff sim` at ss_cold and 0.3 V: 5 of 10 samples wrong), but the fault does not repeat that row's 80 runs |
| fold_crossed | the fold mirrors drawing from the load on their own side | output_levels_threshold_range | caught at ss_cold and 0.3 V (-840 mV) |
| dense_pair_widened | double-tail input pair in fingers of 2.5 um, beyond the size class of igm_pair_dense | `make floorplan` ("no signed-off point covers") | caught: `signoff run signoff/comparator.toml` saw make floorplan fail with that message |

On a patched copy of point B3 (`signoff sim` of the delay bench) the halved
tail raised the delay at 0.6 V at fs from 281.2 to 307.4 ps, at ss_hot from
333.9 to 379.0 ps and at ff_hot from 197.5 to 230.4 ps, and left the same
corners deciding wrongly. The clean cell still misses the delay row, so the
fault stays listed as a miss in `signoff/pending`.

## Run time

The whole comparator sign-off at commit a79fc6b (spec: 61 offset runs, 35
delay runs, 14 runs of the level bench and 80 of its short deck; faults) took
446 s of spec and 1196 s of faults on 8 cores. signoff runs each fault on one
core, and the two faults on the level row each take its 14 runs in turn, so
they set the faults' time.
