# Sizing

The comparator is sized from two kinds of numbers, and both come from the kit
at run time: the mismatch coefficients of sg13_lv_nmos and sg13_lv_pmos, and
their operating points at every corner of the specification. Four predictions
turn them into the figures that the sizing search will trade against each
other, and each prediction is compared with an ngspice run that does not use
its formula. The first part covers the devices on their own. The second part, from the
section The comparator's schematic on, covers the comparator: its schematic,
the predictions of its hard rows and the figures of the point that the sizing
search starts from. The search itself comes with part 3.

    make devicedata   # operating-point tables into build/devicedata
    make crosscheck   # the kit's coefficients, then the eight comparisons

`make test` runs the same comparisons in its unit tests
(tests/test_sizing_crosscheck.py), with the seed and sample count below.

## Mismatch from the kit

`iguardmatch.sizing.kit` reads the kit's mismatch parameters from
`sg13g2_moslv_mismatch.lib` and the form in which the model applies them from
the device subcircuits of `sg13g2_moslv_mod_mismatch.lib`, both under
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. The model draws each
coefficient once for each instance, as one sigma:

| Model parameter | Kit form | Effect |
|---|---|---|
| delvto | agauss(0, A / sqrt(m W L), 1) | threshold shift, A in V um |
| factuo | agauss(1, A / sqrt(m W L), 1) | mobility factor, A as a fraction um |
| w | agauss(w, dW, 1) | width, dW absolute |
| l | agauss(l, dL, 1) | length, dL absolute |

W is the instance's whole width and m its multiplier. The reader accepts
exactly these forms. Any other form of a line that sets one of them, a
parameter that is missing, set twice or not a number, a subcircuit that turns
mismatch off by default, a missing file and any kit but ihp-sg13g2 stop it
with a message that names the cause.

For a pair of equal devices the reader returns

    sigma(dVth)        = sqrt(2) A_vth / sqrt(m W L)
    sigma(dbeta/beta)  = sqrt(2) sqrt(A_beta^2 / (m W L) + (dW / W)^2 + (dL / L)^2)

`python3 -m iguardmatch.sizing.kit` printed the following from the installed
kit (pair of 1 um by 1 um):

| Device | A_vth | A_beta | dW | dL | Pair sigma(dVth) | Pair sigma(dbeta/beta) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 3.90 mV um | 0.50 % um | 4.0 nm | 2.0 nm | 5.515 mV | 0.949 % |
| sg13_lv_pmos | 2.20 mV um | 0.33 % um | 4.0 nm | 2.0 nm | 3.111 mV | 0.786 % |

Note that dL does not shrink with area. At L = 0.13 um it is 1.5% of the
current factor for each device, more than the factuo term of a 1 um2 device.
A change of L can also move the threshold through the model's short-channel
terms, which the prediction does not count. A second pair cross-check
therefore runs a PMOS pair of 1 by 0.13 um, where the length term is largest.
This is the length mismatch that the review names for the cross-coupled PMOS
pair of the latch.

## Operating-point tables

`make devicedata` runs one ngspice DC sweep for each device at each of the
seven corners of the specification (the process section and temperature of
each [[corner]] of signoff/comparator.limits.toml), one thread a run. The runs
are shared among JOBS workers, one a core unless you set it
(`make devicedata JOBS=4`). It printed 4.9 s on 4 workers. The tables go to
`build/devicedata/DEVICE_CORNER.csv`, are not committed, and begin with a line
that says they were generated and by what.

| Axis | Values |
|---|---|
| W | 1, 2, 4, 8 um |
| L | 0.13, 0.2, 0.3, 0.5, 1.0 um |
| vds | 0.1 to 1.2 V in 0.1 V steps |
| vgs | 0 to 1.2 V in 25 mV steps |

Each device is one finger of width w_um, with source and body together, and
every value is given a micron of width. For the PMOS, vgs, vds and the current
are magnitudes. The columns come from the PSP operating-point variables:

| Column | Unit | From PSP |
|---|---|---|
| id_per_um | A/um | ids |
| gm_id | 1/V | gm / ids |
| gds_per_um | S/um | gds |
| cg_per_um | F/um | cgg + cgsol + cgdol |
| cd_per_um | F/um | cdd + cgdol + cjd |
| cgd_per_um | F/um | cgd + cgdol, the gate charge's response to the drain |
| cdg_per_um | F/um | cdg + cgdol, the drain charge's response to the gate |

The last two differ in saturation, where the channel charge follows the gate
and not the drain. A node that holds a gate and a drain needs both.

`Table.point(l, vds, vgs)` interpolates linearly in vgs and vds, and
`Table.at_density` and `Table.at_gmid` find the vgs for a current density or a
gm/ID. A length that was not swept, a vgs or vds outside the sweep, and a
density or gm/ID outside the range at that length and vds are refused, never
extrapolated. No lookup gives a point below 1e-15 A/um. The unit tests check
each column once against a second simulation at tt, L = 0.13 um, vds = 0.6 V,
vgs = 0.6 V, for both devices: gm/ID within 5% and gds within 10% of a finite
difference of the table's own current, cg within 5% and cd, cgd and cdg within
10% of an AC run of one device at 1 MHz.

Every lookup takes the width of one finger as `w_um`, which defaults to 1 um.
Pass the finger width of a wide device, because the tables hold single-finger
devices and the comparator's netlist writes a device of several fingers as m
copies of one. A width between two swept ones is interpolated linearly in
log W, and a width outside 1 to 8 um is refused. The capacitances and the PMOS
follow an edge term in 1/W, but the NMOS vgs at a fixed current density goes
on falling as the width doubles (by 6, 10 and 15 mV from 1 to 8 um at tt,
L = 0.5 um and 2.5 uA/um), which no 1/W term gives. Log W lies between the two.
Against direct DC runs of single devices at 1.5 to 6 um (the NMOS at tt and
ss_cold, the PMOS at tt and ff_hot), linear interpolation in 1/W left the vgs
up to 3.0 mV off and log W up to 2.0 mV.

The unit tests check the vgs of a wide NMOS at tt and vds = 0.6 V against a
direct DC run of that device, within 5 mV:

| W | L | Current density | Table | Direct run | 1 um table |
|---|---|---|---|---|---|
| 8 um | 1.0 um | 0.32 uA/um | 214.2 mV | 215.7 mV | 242.7 mV |
| 8 um | 0.5 um | 2.5 uA/um | 314.0 mV | 314.8 mV | 345.5 mV |
| 5.5 um | 0.5 um | 2.5 uA/um | 322.1 mV | 323.3 mV | 345.5 mV |

The width is a column of the table file. `load()` refuses a file without it,
so after an update you must run `make devicedata` again.

The current density that gives gm/ID = 12 at W = 1 um, L = 0.13 um and
vds = 0.6 V, and its vgs, read with `Table.at_gmid(0.13, 0.6, 12)` from the
tables of `make devicedata`:

| Corner | NMOS uA/um | NMOS vgs | PMOS uA/um | PMOS vgs |
|---|---|---|---|---|
| tt | 11.55 | 0.558 | 6.56 | 0.536 |
| ss_cold | 15.13 | 0.673 | 8.62 | 0.661 |
| ss_hot | 7.99 | 0.531 | 4.37 | 0.512 |
| ff_cold | 14.36 | 0.554 | 8.64 | 0.526 |
| ff_hot | 7.45 | 0.399 | 4.24 | 0.357 |
| sf | 12.05 | 0.591 | 6.55 | 0.502 |
| fs | 11.59 | 0.528 | 6.53 | 0.573 |

## Predictions

`iguardmatch.sizing.predict` holds one function for each figure.

| Function | Formula |
|---|---|
| pair_offset_sigma | sigma(Vos) = sqrt(sigma(dVth)^2 + (sigma(dbeta/beta) / (gm/ID))^2) |
| mirror_ratio_sigma | sigma(dI/I) = sqrt((gm/ID)^2 (sVth_ref^2 + sVth_out^2) + sbeta_ref^2 + sbeta_out^2) |
| regeneration_tau | tau = C_load / (gm_n + gm_p - gds_n - gds_p) at the metastable point |
| settling_tau | tau = C_node / (gm_load + gds) |
| residue | what is left of a step after time t: step exp(-t / tau) |

The offset and ratio predictions are first order in the mismatch and take the
gm/ID of the devices at their bias, read from the table of the device in
question, with that device's own mismatch coefficients. A mirror's output of m
units counts as one device of m W L.

Both time constants count the output conductance from the tables, and it acts
in opposite directions. In the latch, each inverter's gm drives the two nodes
apart while its output conductance pulls its own node back, so gds slows the
regeneration. On a diode-connected node, gds is one more conductance to the
rail beside the diode's gm, so it speeds the settling. Pass every output
conductance on the node as gds, the diode's own included. Without gds, the
regeneration constant came out 6% short of the simulated one at tt, and the
settling constant 8% long for an NMOS diode at ff_hot. With gds counted and
each device read at its own width, the regeneration constant is still 0.4 to
0.8% short (at tt and at ss_cold), and the settling constant up to 0.5% long
at the points of the cross-checks (`make crosscheck`). The settling constant
is small-signal. A full-scale step that turns the diode load off settles more slowly than its
residue says, which is the recovery failure of finding 11 of the review.

The capacitances that the cross-checks pass in come from the tables. A latch
node holds its own drains and the other inverter's gates, and the other node
swings the opposite way, so its load is C + W_n (cd + cdg + cg + cgd)_n +
W_p (cd + cdg + cg + cgd)_p. A diode-connected load's gate and drain move
together, so its node holds C + W (cg + cd - cgd - cdg).

## Cross-checks

Each prediction is compared with ngspice at tt, for both devices. The latch
is also compared at ss_cold and an NMOS diode at ff_hot. Each device is read
from the tables at its own width, so the NMOS pair deck is biased at the vgs
that the table gives a 4 um device (329.1 mV, against 345.5 mV at 1 um).
After `make devicedata`, `make -o devicedata crosscheck` printed:

| Check | Corner | Point | Prediction | Simulation | Ratio | Tolerance |
|---|---|---|---|---|---|---|
| Pair offset sigma | tt | NMOS 4 by 0.5 um, 2.5 uA/um, vds 0.6 V, 100 samples, seed 1 | 3.928 mV | 4.066 mV | 0.966 | 20% |
| Pair offset sigma | tt | PMOS 1 by 0.13 um, 5 uA/um, vds 0.6 V, 100 samples, seed 1 | 8.849 mV | 9.090 mV | 0.974 | 20% |
| Mirror ratio sigma | tt | NMOS 1:2, units of 2 by 1 um, 5 uA, 100 samples, seed 1 | 4.527 % | 4.354 % | 1.040 | 20% |
| Mirror ratio sigma | tt | PMOS 1:1, 1 by 0.5 um, 2 uA, 200 samples, seed 1 | 5.178 % | 5.114 % | 1.013 | 20% |
| Regeneration time constant | tt | NMOS 1 um, PMOS 2 um, L 0.3 um, 20 fF a node | 115.3 ps | 115.7 ps | 0.996 | 30% |
| Regeneration time constant | ss_cold | the same latch | 142.6 ps | 143.7 ps | 0.992 | 30% |
| Settling time constant | tt | PMOS diode 1 by 0.3 um, 2.5 uA, 10 fF | 375.3 ps | 373.8 ps | 1.004 | 20% |
| Settling time constant | ff_hot | NMOS diode 2 by 0.5 um, 5 uA, 15 fF | 301.8 ps | 300.2 ps | 1.005 | 20% |

The time constants have no sampling error, so the unit tests also require
each of the four to lie within 5% of its simulation.

The benches are these:

- The pair bench holds 100 pairs in one deck, each drawing its own mismatch
  from the kit's mos_tt_mismatch section. A current-controlled loop servoes
  each pair's gate difference until the two drain currents are equal, with the
  drains held at vds and the sources grounded. The gate drive is limited to
  +-50 mV, because a first version with an unlimited loop found a second
  solution near +-60 V in 4 of 100 samples. The sigma of the 100 gate
  differences is the figure.
- The mirror bench feeds each of 100 reference diodes 5 uA and holds the drain
  of its output units at the diode's voltage. The figure is the sigma of the
  output current over twice the reference, less one. The output is two units
  of the reference's size, as the mirror generator draws it. A single 4 um
  output device carried 11.4 uA at the nominal point, against twice the
  reference's 5 uA (narrow-width effect), and that scaled the first version's
  figure by the same 14%. The PMOS mirror has its sources at VDD and draws
  2 uA out of each diode, with 200 samples. Its diodes start at VDD/2
  (`.nodeset`), because from zero one sample met a singular matrix and needed
  gmin stepping.
- The latch bench finds the metastable voltage from an inverter with its
  input and output joined, then starts three latches from it with imbalances
  of 0.1, 1 and 10 mV. The figure is minus the slope of the time at which the
  two nodes are 0.6 V apart against the logarithm of the imbalance.
- The settling bench steps the current of a diode-connected node (a PMOS to
  VDD or an NMOS to ground) up by 2% in 1 ps and takes the time to 1 - 1/e of
  the final change.

`python3 -m iguardmatch.sizing.crosscheck --samples 500 --seed 2`, and the
same with `--seed 3`, put the sampling error of the mismatch figures in
scale:

| Check | Seed 2 ratio | Seed 3 ratio |
|---|---|---|
| Pair offset sigma, NMOS, 500 samples | 1.044 | 0.966 |
| Pair offset sigma, short PMOS, 500 samples | 1.021 | 0.951 |
| Mirror ratio sigma, NMOS, 500 samples | 0.992 | 0.933 |
| Mirror ratio sigma, PMOS, 500 samples | 1.034 | 0.965 |

Each tolerance catches a factor of 2 in either direction. The unit tests also
make each prediction with the other device's data and require it to fail
(`python3 -m pytest -q -s tests/test_sizing_crosscheck.py` printed these):

| Check | Swapped data | Ratio |
|---|---|---|
| Pair offset sigma, NMOS | PMOS mismatch coefficients | 0.550 |
| Pair offset sigma, short PMOS | NMOS mismatch coefficients | 1.701 |
| Mirror ratio sigma, NMOS | PMOS mismatch coefficients | 0.592 |
| Mirror ratio sigma, PMOS | gm/ID from the NMOS table | 1.502 |
| Mirror ratio sigma, PMOS | NMOS mismatch coefficients | 1.776 |
| Regeneration time constant | the NMOS read from the PMOS table and the PMOS from the NMOS table, at the right biases and widths | 0.510 |
| Settling time constant | the load read from the NMOS table | 0.669 |

The latch check runs at L = 0.3 um because at 0.13 um the two devices of a
balanced inverter have nearly the same transconductance a micron at the
metastable point. There, with the devices' tables swapped, the prediction
moved by 3 to 11% only, so the 30% tolerance would not see the swap. That
comes from a scan of the tables at tt over widths of 0.5 to 4 um, run while
the point was chosen and not kept as a test.

## The comparator's schematic

`designs/comparator.toml` holds the comparator's sizes and `make comparator`
renders `build/netlist/igm_comparator.spice` from it through
`templates/comparator.spice.j2`. Every device is sg13_lv_nmos or sg13_lv_pmos.
The input stage is a choice (`input_stage`), and the design file keeps the
sizes of both:

| Stage | Devices | Source of the sizes |
|---|---|---|
| split_tail | NMOS pair 8 by 0.6 um in two fingers, a 4.6 uA tail a side, a 5.5 by 0.5 um coupling device whose gate sits one diode drop above a replica of the INN side, PMOS diode loads 1.2 by 0.6 um with 2 uA bleeds | sketch point S1s5 |
| plain | NMOS pair 4 by 0.5 um in two fingers, PMOS diode loads 1.2 by 0.6 um, one 5 uA tail, and for the low end of the threshold range a PMOS pair 0.6 by 0.2 um in two fingers, fed from a sense device on the tail node and folded through NMOS mirrors into the loads | the best plain point of the sketches (n2L2); the PMOS pair and its fold were sized after the search from level, delay, mismatch and kickback runs |

The equaliser, the double-tail stage and the latch behind either stage are
those of sketch point B3: the equaliser pulse is a NAND of CLKB and a slow
inverter's copy of it, the double-tail input pair is 2 by 0.5 um in two
fingers, the reset devices 1.2 by 0.2 um and the cross-coupled pair 2.4 by
0.2 um (PMOS) and 0.6 by 0.13 um (NMOS). An inverter of 1.5 and 0.75 um
inside the cell makes CLKB from CLK. The sketch biased IBIAS at 1 uA through a
1 um diode. The cell takes the specified 5 uA through a diode of five 1 um
fingers, so every mirrored current is the sketch's.

The PMOS pair serves the low end of the threshold range. At ss_cold and a
0.3 V threshold the NMOS pair needs more than 0.3 V of gate voltage to pass
its tail current, so the tail node TP falls to a few millivolts and the pair
passes well under 1 uA of the 5 uA. A preamplifier in that state puts only a
few millivolts between AN and AP for an input 100 mV from the threshold, and
the mismatch of the double-tail stage and the latch decides instead.

| Device | Size | Connection |
|---|---|---|
| XMS, sense | NMOS 2 by 1 um | from PD to TP, gate on IBIAS |
| XMSL, sense load | PMOS 2 by 1 um | diode on PD |
| XMTQ, PMOS tail | PMOS 4 by 1 um | from VDD to TQ, gate on PD: twice the sense current |
| XMQ1, XMQ2, PMOS pair | PMOS 0.6 by 0.2 um in two fingers | gates on INP and INN, drains on the fold nodes FP and FN |
| XMF1, XMF2, fold diodes | NMOS 0.6 by 0.5 um | diodes on FP and FN |
| XMM1, XMM2, fold mirrors | NMOS 0.3 by 0.5 um | XMM1 from AP (gate FP), XMM2 from AN (gate FN) |
| XMA1, XMA2, fold keep-alive | PMOS 1 by 1 um | from VDD into FP and FN, gate on PD |
| XMSF, fold equaliser | NMOS 0.5 by 0.13 um | across FP and FN, gate on EQ |
| XMD1, XMD2, fold leaks | NMOS 0.3 by 2 um | from FP and FN to ground, gates on IBIAS |

Once TP falls towards ground, XMS passes the tail current that the NMOS pair
cannot take, and XMTQ gives the PMOS pair twice that. Each side of the PMOS
pair folds through its diode and mirror into the load of the other side, so a
rising INP lowers AN as it does through the NMOS pair. The keep-alive sources
keep each fold diode conducting when the pair steers fully, and XMSF equalises
the fold nodes in the same pulse that equalises AN and AP. Without them, the
delay bench decided both 1 mV inputs after full scale wrongly at 0.3 V at every
corner (runs outside signoff, not kept). Above the low end TP sits at 0.2 V or
more, XMS is off, and the leaks hold the fold nodes and mirrors off. A short,
narrow PMOS pair keeps its gate charge small: on the sizing code's kick deck
with INP switching between 0 and 1.2 V every two cycles, the kick at INN at
ff_hot and 0.6 V is 11.3 mV, as with the tail bypass, and was 14.3 mV with a
PMOS pair of 4 by 0.5 um in two fingers.

These are the operating points with CLK low and both inputs at the threshold
(ngspice operating-point runs of the cell's netlist, outside signoff, not
kept):

| Corner | XMS at 0.3 V | PMOS tail at 0.3 V | Most of any device of the PMOS path at 0.6 and 0.9 V | Supply at 0.6 V |
|---|---|---|---|---|
| tt | 0.80 uA | 1.52 uA | 0.54 nA | 9.93 uA |
| ss_cold | 1.41 uA | 2.61 uA | 1.19 nA | 9.33 uA |
| ss_hot | 0.69 uA | 1.33 uA | 3.79 nA | 10.04 uA |
| ff_cold | 0.73 uA | 1.36 uA | 0.04 nA | 9.97 uA |
| ff_hot | 0.17 uA | 0.32 uA | 15.9 nA (XMM1) | 10.67 uA |
| sf | 1.03 uA | 1.95 uA | 1.04 nA | 9.79 uA |
| fs | 0.58 uA | 1.11 uA | 0.29 nA | 10.07 uA |

The supply current at 0.6 and 0.9 V is that of the stage with the tail bypass
in its place to within 0.04 uA (ff_hot). At ss_cold and 0.3 V the DC output
AN - AP for INP 100 mV below the threshold rose from 24 to 60 mV. In
transient runs of the cell with INP held there for 12 cycles (outside
signoff, not kept), AN - AP before the last evaluation was +11.4 to +34.2 mV
over mismatch seeds 1 to 10, against +4.8 to +13.7 mV with the tail bypass
that the PMOS pair replaced. The kickback prediction below takes the new devices on AN, AP and TP from the netlist and
holds the sense load and the fold nodes at their operating points, as it holds
the bias nets. The streaming, delay and energy predictions leave them out.

Each instance belongs to one mismatch group (`comparator.GROUPS`): input_pair
(both pairs), loads (with the fold diodes, mirrors, keep-alive sources and
leaks), tails (the tails, the sense device, its load and the PMOS tail, and the
coupling device with its bias), bias, equaliser (with the fold equaliser),
stage_pair, reset, latch_p, latch_n and clocked. The sizing runs
switch the kit's `mm_ok` per group, and they can put a DC source in series with
any gate.

Fingers are written as separate devices (`ng=1 m=N`), as in the primitives'
netlists. Written as one device with shared diffusion (`ng=N m=1`), which is
closer to a two-finger unit around one drain, the drains carry less junction
capacitance, and the figures move: see the starting point below.

## Sizing runs of the comparator

The sizing code runs the comparator outside signoff through
`iguardmatch.sizing.runs`, which renders a deck with the corner's model
section (its `_mismatch` section for a sample), the temperature, the seed and
the cell, in a folder of its own with one ngspice thread. The decks are
written as signoff benches would be, with `{vdd}`, `{vcm}` and `{tclk}` as
parameters:

| Deck | What it prints |
|---|---|
| offset.sp | the offset at the second decision after a reset: a streaming ramp of 10 mV a cycle over +-60 mV, then 8 bisection steps of alterparam, reset and two cycles over the ramp's interval widened by half a step each side (78 uV), a step at the edge where the bisection ends next to one, then a confirmation 0.1 mV either side |
| delay.sp | both 1 mV decisions after three cycles at the opposite full scale, switched 20 ps long at the CLK falling edge, and the slower delay from CLK to the rising output, both through VDD/2 |
| kickback_step.sp | the peak deviation of INN from the threshold, INN fed through 10 kohm with 200 fF, INP stepping through the streaming pattern |
| recovery.sp | AN - AP at the CLK edge of the first 1 mV cycle after full scale, and settled |
| energy_cycle.sp | energy a cycle from VDD and IBIAS, plus VDD times the charge into CLK while it rises, mean of 8 cycles, the worse of +-1 mV and +-100 mV |
| operating.sp | each device's gm and drain current when the first-stage nodes have fallen half way in the second evaluation |

The ramp's interval is widened because the ramp decides in streaming, with
the previous cycle's residue, and the bisection after a reset: in the nominal
cell the ramp changed between 0 and +10 mV while the bisection found
-0.04 mV, at the interval's edge. The sign-off bench keeps the ramp's
interval and decides a step at the edge instead (see the page "Comparator
benches"). The sizing deck is rendered from the same template and does both.
The decks step at most 10 ps with
`reltol=1e-3` and Gear integration. A unit test shows the offset deck
following a source in series with an input gate: +5 mV on INP's device and
-3 mV on INN's moved the offset by +5 and +3 mV within 0.1 mV.

## Predictions of the comparator

| Prediction | Module | What it assumes |
|---|---|---|
| Kickback at INN | `sizing.kickback` | A reduced model steps AN, AP and the input stage's source nodes through the 16 cycles of the streaming pattern every 2 ps, with currents and charges from the operating-point tables (with body-effect corrections) and one operating-point run of the cell at four INP levels as data. The INN device's gate charge change each step is a charge packet into the exact response of 10 kohm and 200 fF. The double-tail input gates take charge from AN and AP at each CLK edge and swing AP by 0.3 to 0.5 V, and that swing reaches INN through the INN device: it is the largest term of the split-tail stage at every threshold. |
| Offset split | `sizing.offset_split` | Each device's sensitivity is measured at the decision by the offset deck, with +5 and -5 mV in series with its gate (linear within the bisection step from 2.5 to 10 mV). A group's variance is the sum over its devices of the sensitivity squared times the threshold variance plus the current-factor variance over (gm/ID) squared, from the kit's coefficients. gm/ID is read at the decision (operating.sp), because with CLK low the latch and the reset devices carry no current. |
| Recovery | `sizing.dynamics` | The full-scale difference plus the kick of CLK falling is shorted by the equaliser for its conductance-time (2G/C), then settles with the diode-loaded node's time constant until CLK rises. The switches' conductance-time and the pulse come from a short bias run of the cell, because the tables hold neither L = 1.5 um nor the switches' source-bulk voltage. |
| Delay | `sizing.dynamics` | The first-stage node falls from VDD at the tail current until the reset devices release, then the latch regenerates over ln((VDD/2)/dV) with the time constant at the level where the reset devices hold the outputs. |
| Energy | `sizing.energy` | Static current times VDD times the period, each switched node's charge from the tables times VDD, the crowbar current of the clock inverter and the pulse generator, the charge through the reset devices during the hand-over (outputs followed in time until DIN reaches the reset devices' threshold), the metastable dwell, and the clock pin. The imbalance at the reset release is taken as 5 times the input, from the sketch's gains; a factor of 2 moves the 1 mV figure by about 2.5 fJ. |

Each is compared with ngspice in `make test` at the points below, with the
design in `designs/comparator.toml` (split-tail unless named). `make
comparatorchecks` prints the same (the offset split with its one-group Monte
Carlo runs takes about 105 runs of the offset deck). Every device is read from
the tables at the width of one of its fingers, and a finger narrower than
1 um is read at 1 um, where the width axis starts. The recovery, delay and
energy rows and the listed misses below were printed by
`python3 -m pytest -q -s tests/test_sizing_dynamics.py tests/test_sizing_energy.py`,
and the kickback rows by `python3 -m pytest -q -s tests/test_sizing_kickback.py`.

| Check | Point | Prediction | Simulation | Ratio | Tolerance |
|---|---|---|---|---|---|
| Kickback | split-tail, ff_hot, 0.3 V | 9.52 mV | 7.98 mV | 1.19 | 30% |
| Kickback | split-tail, ff_hot, 0.6 V | 11.78 mV | 10.28 mV | 1.15 | 30% |
| Kickback | split-tail, ff_hot, 0.9 V | 15.70 mV | 14.86 mV | 1.06 | 30% |
| Kickback | plain, ff_hot, 0.3 V | 8.49 mV | 10.10 mV | 0.84 | 30% |
| Kickback | plain, ff_hot, 0.6 V | 8.98 mV | 8.48 mV | 1.06 | 30% |
| Kickback | plain, ff_hot, 0.9 V | 11.38 mV | 9.54 mV | 1.19 | 30% |
| Offset, double-tail input pair alone | tt, 0.6 V, seeds 1 to 20 | 2.536 mV | 2.467 mV | 1.028 | 30% |
| Offset, input pair alone | tt, 0.6 V, seeds 1 to 20 | 2.530 mV | 2.340 mV | 1.081 | 30% |
| Recovery residue | tt, 0.6 V, after three cycles at 1.2 V | -3.843 mV | -3.625 mV | 1.060 | 30% |
| Delay, settled 1 mV, slower sign | ss_cold, 0.9 V | 358.0 ps | 304.5 ps | 1.175 | 20% |
| Energy, clock pin counted | ff_hot, 0.6 V | 189.7 fJ | 184.5 fJ | 1.028 | 15% |

The offset split's groups are checked where they hold at least a fifth of the
predicted variance. At tt and 0.6 V the prediction is 4.51 mV in all, and the
shares are stage_pair 31.6%, input_pair 31.5%, latch_p 15.2%, reset 14.5%
and the rest under 4% together. The two largest groups are nearly equal, so
neither the preamplifier nor the latch stage alone sets the offset. Outside
the test, latch_p gave 1.759 against 1.617 mV (ratio 1.088) and reset 1.715
against 1.834 mV (0.935). Read at the DC point instead of the decision, gm/ID
gave the reset devices 2.94 mV (ratio 1.60).

These comparisons miss and stay in the tests as listed misses:

| Check | Prediction | Simulation | Ratio | Cause |
|---|---|---|---|---|
| Recovery residue, ss_cold, 0.9 V | refused | -1.99 mV | | the input device has 104.9 mV across it at the threshold, below 2 / (gm/ID) of its 4 um finger (105.5 mV), so the prediction takes it for triode |
| Delay, settled 1 mV, tt, 0.6 V | 283.0 ps | 214.1 ps | 1.322 | the regeneration term (184 ps) stands for a hand-over that overlaps the first stage's fall |
| Delay after full scale, ss_cold, 0.9 V | none | 379 ps | | no residue is predicted at this point, so no delay is predicted where the run decides right |

The input device at ss_cold and 0.9 V sits at the edge of saturation. Read at
1 um, where 2 / (gm/ID) is 92.9 mV, the recovery prediction was -5.39 mV
against -1.99 mV (ratio 2.70), because the common level during the pulse
falls below the predicted one and the NMOS switch, the only one conducting
there, grows strongly.

The delay check models the settled-input decision. After full scale the
decision at ss_cold and 0.9 V took 379 ps, against 304.5 ps settled.

## The starting point

`make startpoint` (`python3 -m iguardmatch.sizing.startpoint`) measured
these figures on the schematic with both input stages. The offset figures
come from 40 samples with seeds 1 to 40 at tt, each with every group's
mismatch; every sample was bracketed and confirmed.

| Figure | Corner | Threshold | Split-tail | Plain | Row or target |
|---|---|---|---|---|---|
| Offset sigma | tt | 0.3 V | 4.98 mV | 7.55 mV | 5 mV row, 2.4 mV target at 0.6 V |
| Offset sigma | tt | 0.6 V | 4.25 mV | 6.31 mV | |
| Offset sigma | tt | 0.9 V | 4.97 mV | 6.47 mV | |
| Offset mean | tt | 0.3 / 0.6 / 0.9 V | -0.40 / -0.29 / -0.30 mV | +0.41 / +0.21 / +0.20 mV | +-1 mV |
| Decisions after full scale | tt | 0.3 / 0.6 / 0.9 V | wrong / wrong / right | right / right / right | every one right |
| Decisions after full scale | ss_cold | 0.3 / 0.6 / 0.9 V | wrong / wrong / right | wrong / wrong / wrong | |
| Decisions after full scale | ff_hot | 0.3 / 0.6 / 0.9 V | right / right / right | right / right / right | |
| Delay after full scale | tt | 0.3 / 0.6 / 0.9 V | - / - / 264 ps | 208 / 219 / 232 ps | 300 ps row, 240 ps target at ss_cold |
| Delay after full scale | ss_cold | 0.3 / 0.6 / 0.9 V | - / - / 379 ps | - / - / - | |
| Delay after full scale | ff_hot | 0.3 / 0.6 / 0.9 V | 195 / 197 / 198 ps | 177 / 184 / 191 ps | |
| Energy, clock pin counted | tt | 0.6 V | 168.1 fJ | 145.3 fJ | 150 fJ row, 120 fJ target at ff_hot |
| Energy, clock pin counted | ff_hot | 0.6 V | 184.5 fJ | 166.0 fJ | |
| Kickback, INP stepping full scale | ff_hot | 0.3 / 0.6 / 0.9 V | 7.98 / 10.28 / 14.86 mV | 10.10 / 8.48 / 9.54 mV | 10 mV row, 6 mV target |

A dash is a delay not measured because a decision was wrong. Neither stage
meets the rows together. The split-tail stage has the lower offset but kicks
up to 14.9 mV at 0.9 V and decides wrongly after full scale at 0.3 and 0.6 V
at tt and ss_cold. The plain stage kicks less and decides right at tt, but
its offset is 6.3 to 7.6 mV and it decides wrongly at ss_cold at every
threshold. Both exceed the energy row at ff_hot.

Two things cost the cell against the planning sketch B3. The cell's own clock
inverter takes about 21 fJ, which the sketch, fed an ideal CLKB, never
counted, and the 5 uA bias branch takes 9.6 fJ more than the sketch's 1 uA.
With fingers written as separate devices the drains also carry more junction
capacitance than the sketch's shared-diffusion devices. Rendered with
`ng=N m=1` (a local change, not committed), the split-tail cell decided right
after full scale at tt and 0.6 V in 245 ps, took 352 ps at ss_cold and 0.9 V
(the sketch's 353 ps), and gave an offset sigma of 5.11, 4.61 and 5.75 mV at
0.3, 0.6 and 0.9 V from the same seeds, whose draws differ with the device
form. The recovery prediction, whose node capacitance comes from tables of
unshared fingers, read 1.9 times the simulated residue of that form.

## Floorplan and area

The area that the search scores is the bounding box of a floorplan cell,
igm_comparator_floorplan, which `make floorplan` draws from
designs/comparator.toml with the primitive generators. The NMOS rows are
stacked on the vertical axis inside one substrate ring, and the PMOS rows
above them inside one n-well ring. Nothing is wired, so the cell is measured
but not signed off. The budget for this box is 480 um2, to be corrected by
the routing growth of the first routed layout. The area row itself is 600 um2
with the ring.

### Row plan

Rules in iguardmatch/layout/floorplan.py place every size group of the design
in a row and say how it is drawn. The rules cover both input stages.

| Row | Kind | Groups (split-tail stage) | Groups (plain stage) |
|---|---|---|---|
| bias | NMOS | split tails (pair), bias diode, replica tail | bias diode and tail (mirror) |
| preamplifier | NMOS | input pair, replica | input pair |
| coupling | NMOS | coupling device (centred), keepers (mirrored), gate diode, gate capacitor | fold equaliser (centred), fold diodes and fold mirrors (mirrored), fold leaks, sense device |
| double_tail | NMOS | double-tail input pair (dense, two rows), first-stage tail | the same |
| latch | NMOS | cross-coupled NMOS pair and reset devices (row of groups) | the same |
| pulse | NMOS | equaliser switch (centred), clock inverter, delay, NAND and driver devices | the same |
| latch_p | PMOS | cross-coupled PMOS pair, precharge pair (mirrored), latch tail | the same |
| pulse_p | PMOS | equaliser switch (centred), clock inverter, delay, NAND and driver devices | the same, and the fold keep-alive sources (mirrored) |
| loads | PMOS | diode loads (pair), bleeds (mirrored), PMOS bias diode, gate source | diode loads (pair) |
| preamplifier_p | PMOS | none | PMOS pair (pair), sense load, PMOS tail |

A matched pair is drawn by the pair generator on the axis, as a common
centroid where each device has an even number of fingers and interdigitated
otherwise. A mirrored group is two finger arrays placed as mirror images
either side of the axis. A row of groups draws every group at the narrowest
finger width of the row, so each group's width must be a whole number of
those fingers. The unmatched devices are finger arrays without dummies. They
are placed last, widest first, each in the row and on the side where the
block's box grows least, so a device may leave the row that its rule names.
The report of `make floorplan` lists where each one went.

The plan stops with a name in these cases:

- A size group of the design that no rule places (for example a stage that
  the search adds) stops the plan with the group's name.
- A netlist device that no rule names, or a device that a rule names but the
  netlist lacks, stops the plan with the device's name.
- A group that a generator refuses is listed with the generator's cause, and
  the point is then infeasible. It is never drawn smaller.

Fingers narrower than their contacts (the 0.15 um delay device and the
0.25 um gate diode) are drawn by the finger array with a pad of Activ around
each contact. The pads keep Gat.d from the gate, so the contacts move 30 nm
further out. igm_fingers_n_narrow is the sign-off point of that drawing. The
pair, mirror and row generators still refuse such fingers.

### Dense drawings and their sign-off points

`make` fails where the floorplan uses a dense drawing (shared diffusion, low
shields or a row of groups) that no signed-off point covers. A signed-off
point is a dense cell of designs/primitives.toml that the primitives'
sign-off configuration lists. It covers a drawing of the same generator,
kind, options and finger count of each group whose finger width and every
gate length lie within a factor of two of its own. The finger count is part
of the class because its parity decides which diffusion meets the end
dummies. A latch row with three reset fingers, first drawn for the chosen
point, put a rail column 40 nm from the Metal1 gate bars (Magic counted 8
errors on the floorplan). The row generator now keeps such a column off the
bars, and igm_row_latch_wide signs that drawing off. At the chosen point both
dense drawings are covered:

| Drawing | Size | Covered by |
|---|---|---|
| double-tail input pair, two rows, shared diffusion, low shields | 2 fingers of 1 um by 0.5 um | igm_pair_dense |
| latch and reset devices in one row of groups | 0.6 um fingers, 1 latch and 3 reset fingers a device, 0.13 and 0.2 um long | igm_row_latch_wide |

A size change that leaves these classes, or a dense option given to another
group, needs a new sign-off cell in designs/primitives.toml and
signoff/primitives.toml before `make` passes again.

### Area function

`iguardmatch.sizing.area.area(design)` returns a verdict for a point: the
floorplan's width, height and area in um2 with each row's width and height,
or the groups that a generator refused. A point is infeasible when a group
is refused or when the box exceeds 480 um2. The box includes the 30 nm of
pSD that the kit's Magic output draws around the substrate ring.
`make floorplan` compares it with the box that klayout.db reads from the GDS,
and fails if a side differs by more than one grid (5 nm).

### Floorplan of point B3 and of the chosen point

Point B3 (the split-tail stage, which designs/comparator.toml held before the
search and tests/cases/comparator_b3.toml keeps) was drawn by
`python3 -m iguardmatch.sizing.area --design tests/cases/comparator_b3.toml --build build/b3`.
Magic's own DRC count on the unwired cell was 0, and the klayout.db box agreed
to the grid.

| Row | Width | Height | Gate area |
|---|---|---|---|
| bias | 16.17 um | 11.51 um | 22.44 um2 |
| preamplifier | 10.64 um | 10.91 um | 10.80 um2 |
| coupling | 10.42 um | 7.03 um | 19.25 um2 |
| double_tail | 6.49 um | 10.50 um | 2.13 um2 |
| latch | 4.80 um | 4.66 um | 0.64 um2 |
| pulse | 18.88 um | 2.53 um | 10.61 um2 |
| latch_p | 7.91 um | 9.31 um | 1.65 um2 |
| pulse_p | 8.85 um | 3.53 um | 3.81 um2 |
| loads | 9.04 um | 8.11 um | 5.44 um2 |

Its box is 20.605 um by 73.720 um, or 1519.0 um2, which is 1039.0 um2 (3.2
times) over the 480 um2 budget and 2.5 times the 600 um2 row. The widest rows
are pulse (which took the 5-finger, 2 um long bias diode), bias and
preamplifier. The cell holds 76.8 um2 of gate, so the gates fill only 5% of
it.

The point that the search chose (the plain stage, candidate plain+all below),
with the PMOS pair of the section on the comparator's schematic, is drawn by
`make floorplan`. Its Magic DRC count is 0 and its klayout.db box agrees to the
grid:

| Row | Width | Height | Gate area |
|---|---|---|---|
| bias | 8.25 um | 10.47 um | 8.08 um2 |
| preamplifier | 8.22 um | 8.91 um | 4.00 um2 |
| coupling | 8.59 um | 2.13 um | 1.08 um2 |
| double_tail | 9.41 um | 10.50 um | 2.73 um2 |
| latch | 7.88 um | 4.66 um | 2.88 um2 |
| pulse | 7.76 um | 2.53 um | 1.08 um2 |
| latch_p | 7.91 um | 9.31 um | 1.44 um2 |
| pulse_p | 7.62 um | 3.53 um | 4.30 um2 |
| loads | 8.17 um | 8.11 um | 5.52 um2 |
| preamplifier_p | 7.62 um | 7.21 um | 0.38 um2 |

Rules place the groups, and the packing moves the unmatched arrays (the sense
device and its load, the PMOS tail, the fold leaks and the devices of the
clock and pulse logic) between rows of their kind to even the widths. The box
is 11.550 um by 73.230 um, or 845.8 um2: 365.8 um2 (76%) over the budget and
245.8 um2 over the 600 um2 row. The row of the PMOS pair adds 7.21 um of
height, and the fold devices and leaks widen the rows. The stage with the tail
bypass in its place drew 646.9 um2. The widest rows are double_tail, coupling
and bias.

![Floorplan of the chosen point](floorplan.png)

The picture is written by `make floorplan-picture`
(scripts/floorplan_picture.py renders the GDS with KLayout's layout view and
the kit's layer colours).

The height is the problem more than the width. A row of matched devices
carries its gate levels below the diffusion and its Metal2 buses above it,
whatever its device width: the latch row is 4.66 um high for 0.6 um fingers.
The pairs drawn without dense options add a 2 um source shield on each side,
and the two-row dense pair of the double-tail stage is 10.5 um high for
2.1 um2 of gate. The width of B3, 16 to 19 um, is set by the 2 um long
devices of the bias branch (the bias diode and the split tails).

These runs show how far the drawing levers reach:

| Run | Box |
|---|---|
| B3, as above | 1519.0 um2 |
| B3 with `--study all` (every pair with low shields, shared diffusion where it balances) | 1209.9 um2 |
| `make floorplan` (the chosen plain point with its PMOS pair) | 845.8 um2 |
| `python3 -m iguardmatch.sizing.area --study all` (the same, dense pairs) | 689.7 um2 |

A study run writes no GDS and names the dense drawings that would need a new
sign-off point. To reach 480 um2 at a width near 10 um, the rows must total
about 43 um of height inside the rings and their gaps, against 67 um now, so
rows must merge as well:

- Give the groups of a row one finger width, so that more of them share a
  row of groups and its bars and buses (the clocked devices of each kind).
- Draw the matched pairs with low shields, and the double-tail pair in one
  dense row, each with a sign-off point at its size.
- For the split-tail stage, shorten the 2 um and 4 um devices or replace the
  gate capacitor, whose 16 um2 of gate sets a row's width (candidate
  split_tail+short_tails below drew 1055.7 um2).

The area row stays in signoff/pending with the figure of `make floorplan`.

## The search

`make size` (`python3 -m iguardmatch.sizing.search`) searches a fixed list of
17 candidates, scores each by the predictions above and by its floorplan, and
confirms the best on the schematic. It writes every figure into
doc/search.csv and the chosen sizes into designs/comparator.toml. It is not
part of `make test`. The run recorded here took 36 minutes on 8 cores.

The candidates are each input stage's starting point (point B3's split-tail
stage, and the plain stage with B3's clocked stages), each lever alone, and
two mixes:

| Lever | Change | Aimed at |
|---|---|---|
| pulse | equaliser delay device 0.15 um by 1.5 um to 2.0 um long | decisions after full scale |
| clock | clock inverter 1.5 and 0.75 um to 0.75 and 0.375 um | energy of the clock inverter |
| latch_tail | latch tail 4.0 um to 2.4 um in two fingers | energy of the hand-over |
| reset | reset devices 1.2 um to 1.8 um | offset of the latch stage |
| latch_p | cross-coupled PMOS 0.2 um to 0.26 um long (sketch B1) | offset of the latch stage |
| short_tails | bias diode, split tails and replica tail 2 um to 1 um long (split-tail stage only) | area |
| energy | clock and latch_tail | energy |
| all | pulse, clock, latch_tail and reset | |

Each candidate is scored at these points:

| Budget | Limit | Scored by | Points |
|---|---|---|---|
| Offset sigma | 2.4 mV at 0.6 V, 5 mV at 0.3 and 0.9 V | the offset split (every device's slope at the decision and the kit's mismatch) | tt; 0.3 and 0.9 V for the short list only |
| Decisions after full scale | none wrong | the recovery model (residue after the step from VDD against the settled signal) | tt, ss_cold and ff_hot at 0.3, 0.6 and 0.9 V |
| Delay after full scale | 240 ps | the delay model with the residue added to the signal | ss_cold at 0.3, 0.6 and 0.9 V |
| Kickback at INN, INP stepping full scale | 6 mV | the kickback model | ff_hot at 0.3, 0.6 and 0.9 V |
| Energy with the clock pin | 120 fJ | the energy model, worse input pattern | ff_hot at 0.6 V |
| Area | 480 um2 | the floorplan cell's box | |

A group that a generator refuses makes a candidate infeasible before any
simulation. Candidates are ranked by the number of budgets missed, then by
the sum of log(figure / limit) over the missed ones, where a figure that
cannot be reached (a delay after a wrong decision) counts as twice its limit.
The three best get the offset split at 0.3 and 0.9 V, and the two best of
those are confirmed by schematic runs: 40 samples (seeds 1 to 40) at tt at
each threshold, the nominal offset at tt, both 1 mV decisions after three
cycles at the opposite full scale at tt, ss_cold and ff_hot at each threshold
with the input switched 0.8 ns before CLK rises, the energy at ff_hot and the
kick at ff_hot at each threshold. The confirmed candidate with the best rank
is chosen. A rank counts budgets, not margins inside them, so a candidate is
only as good as its worst misses.

The recovery model holds where the input device is saturated. It refused
every point at 0.9 V for the split-tail stage and ff_hot at 0.9 V for the
plain stage (the input device has about 90 mV across it there), so those
decisions were left to the confirming runs. The predicted figures were:

| Candidate | Offset sigma 0.6 V | Offset sigma 0.3 / 0.9 V, worse | Wrong decisions predicted | Kick | Delay at ss_cold | Energy | Area |
|---|---|---|---|---|---|---|---|
| split_tail | 4.508 mV | - | 4 | 15.7 mV | no delay | 189.7 fJ | 1519 um2 |
| split_tail+pulse | 4.791 mV | - | 2 | 15.49 mV | no delay | 191.6 fJ | 1519 um2 |
| split_tail+clock | 4.661 mV | - | 4 | 15.7 mV | no delay | 176.2 fJ | 1519 um2 |
| split_tail+latch_tail | 4.507 mV | - | 4 | 15.7 mV | no delay | 183.6 fJ | 1519 um2 |
| split_tail+reset | 4.103 mV | - | 4 | 15.53 mV | no delay | 203.7 fJ | 1519 um2 |
| split_tail+latch_p | 4.415 mV | - | 4 | 15.7 mV | no delay | 191.8 fJ | 1519 um2 |
| split_tail+short_tails | 4.455 mV | - | 4 | 15.83 mV | no delay | 192.5 fJ | 1056 um2 |
| split_tail+energy | 4.623 mV | - | 4 | 15.7 mV | no delay | 172.8 fJ | 1519 um2 |
| split_tail+all | 4.517 mV | - | 2 | 15.35 mV | no delay | 186.7 fJ | 1519 um2 |
| plain | 5.589 mV | - | 3 | 11.38 mV | no delay | 171.7 fJ | 626.5 um2 |
| plain+pulse | 5.858 mV | 7.393 mV | 1 | 11.3 mV | no delay | 173.9 fJ | 626.5 um2 |
| plain+clock | 5.804 mV | - | 3 | 11.38 mV | no delay | 158.3 fJ | 626.5 um2 |
| plain+latch_tail | 5.646 mV | - | 3 | 11.38 mV | no delay | 165.6 fJ | 626.5 um2 |
| plain+reset | 5.297 mV | - | 3 | 11.19 mV | no delay | 185.8 fJ | 626.5 um2 |
| plain+latch_p | 5.477 mV | - | 3 | 11.38 mV | no delay | 173.8 fJ | 626.5 um2 |
| plain+energy | 5.764 mV | 7.973 mV | 3 | 11.38 mV | no delay | 154.9 fJ | 626.5 um2 |
| plain+all | 5.567 mV | 6.87 mV | 2 | 11.13 mV | no delay | 168.7 fJ | 626.5 um2 |

Every candidate misses all six budgets that it was scored on. The plain
stage ranks first because it misses them by less: its floorplan is 626.5
against 1519 um2, its kick 11 against 15.5 mV, and its energy 155 to 186
against 173 to 204 fJ, while its offset is 5.3 to 5.9 against 4.1 to 4.8 mV.
Every candidate decides wrongly at ss_cold, so none has a delay there.

The confirming runs, predicted against simulated:

| Figure | plain+pulse predicted | plain+pulse simulated | plain+all predicted | plain+all simulated |
|---|---|---|---|---|
| Offset sigma at 0.6 V | 5.86 mV | 6.59 mV | 5.57 mV | 6.22 mV |
| Offset sigma at 0.3 / 0.9 V | 7.39 mV, worse | 8.20 / 6.70 mV | 6.87 mV, worse | 7.65 / 6.33 mV |
| Offset mean at 0.3 / 0.6 / 0.9 V | | +0.46 / +0.24 / +0.23 mV | | +0.55 / +0.30 / +0.30 mV |
| Nominal offset at 0.6 V | | +0.039 mV | | +0.039 mV |
| Wrong decisions after full scale | ss_cold at 0.6 V | tt at 0.3 V, ss_cold at every threshold | ss_cold at 0.6 and 0.9 V | tt at 0.3 V, ss_cold at every threshold |
| Delay after full scale, tt / ff_hot, worst | | 233.1 / 192.4 ps | | 294.8 / 249.4 ps |
| Kick at ff_hot, worst threshold | 11.30 mV | 10.09 mV (0.3 V) | 11.13 mV | 10.03 mV (0.3 V) |
| Energy at ff_hot | 173.9 fJ | 168.5 fJ | 168.7 fJ | 162.9 fJ |

The offset split reads 10 to 11% under the samples, and the kick and energy
models read 3 to 12% over the runs. The recovery model missed tt at 0.3 V and
ss_cold at 0.3 V, because it takes the input switch at the CLK falling edge,
0.2 ns earlier than the confirming runs do.

plain+all was chosen and written into designs/comparator.toml. On it,
`signoff run signoff/comparator.toml` (schematic rows, input switched at the
CLK falling edge as the delay bench does) gave:

| Row | Limit | Chosen point | B3 |
|---|---|---|---|
| offset_systematic | within +-1 mV | +0.039 mV at every corner | +0.039 mV |
| offset_mean | within +-1 mV | +0.30 mV | -0.29 mV |
| offset_sigma | at most 5 mV | 6.22 mV, missed | 4.25 mV |
| decision_after_full_scale | 1 | 2 of 21 wrong (ss_cold at 0.3 and 0.9 V) | 11 of 21 wrong |
| delay | at most 300 ps | 384.5 ps at ss_cold, 365.9 ps at ss_hot, 316.5 ps at fs | 4 corners wrong, 333.9 ps at ss_hot |
| delay_threshold_range | at most 300 ps | ss_cold wrong, up to 384.8 ps at ss_hot | 7 of 14 wrong, up to 379.8 ps |

These figures, and those below, are of the point as the search chose it. The
design file has since given it the PMOS pair of the section on the
comparator's schematic. The sign-off figures with the PMOS pair are on the page
"Comparator benches", and its floorplan is above. The search itself has not
been run again, and it does not know the PMOS pair.

The chosen point against every budget of the architecture's sizing table:

| Budget | Target | Chosen point | Missed by |
|---|---|---|---|
| Offset sigma at tt, 0.6 V | 2.4 mV | 6.22 mV | 3.82 mV |
| Offset sigma at tt, 0.3 and 0.9 V | 5 mV | 7.65 mV at 0.3 V | 2.65 mV |
| Nominal offset at tt | 0.2 mV | +0.039 mV | met |
| Decisions after full scale, 0.3 to 0.9 V, tt, ss_cold, ff_hot, input 0.8 ns before CLK | every one right | 4 of 9 points wrong | 4 points |
| Kickback at INN, full-scale steps at INP, ff_hot | 6 mV | 10.03 mV | 4.03 mV |
| Delay at ss_cold | 240 ps | no delay, the decisions are wrong; 384.5 ps on the sign-off bench at 0.6 V | 144.5 ps |
| Energy at ff_hot with the clock pin | 120 fJ | 162.9 fJ | 42.9 fJ |
| Floorplan area | 480 um2 | 626.5 um2 | 146.5 um2 |

The offset split of the chosen point at tt and 0.6 V was predicted with
`offset_split.predict_split` and simulated with 20 samples (seeds 1 to 20)
with mismatch in one group at a time (`offset_split.sample_offsets` with that
group), in a script run for this report and not kept:

| Group | Predicted | Simulated, 20 samples |
|---|---|---|
| Input pair | 3.91 mV | 3.64 mV |
| Double-tail input pair | 2.86 mV | 2.80 mV |
| Cross-coupled PMOS | 1.95 mV | 1.73 mV |
| Reset devices | 1.71 mV | 1.83 mV |
| Loads | 0.63 mV | 0.56 mV |
| Cross-coupled NMOS | 0.46 mV | 0.38 mV |
| Clocked devices | 0.41 mV | 0.19 mV |
| Tail, bias, equaliser | 0.03 mV or less | 0.04 mV (one bisection step) |
| All groups | 5.57 mV | 6.22 mV (40 samples) |

The plain stage's input pair (4 um by 0.5 um a device) carries the largest
share, and the latch stage together (double-tail pair, PMOS pair, reset
devices) as much again. The groups' simulated sigmas add in quadrature to
5.28 mV, under the 6.22 mV of the 40 samples with every group. With 20
samples a group's sigma is known to about 16%, so the split is read as
shares rather than as a sum.

## Out of reach with this architecture

No candidate meets the five binding rows and the area budget together, and
no candidate is within the 150 fJ energy row. The report of each row that
stays out of reach:

- **Energy.** Four attempts aimed at it (clock, latch_tail, energy, all) gave
  at best 154.9 fJ predicted (plain+energy) and 162.9 fJ simulated
  (plain+all), against the 150 fJ row and the 120 fJ target. The energy model
  splits B3's 189.7 fJ at ff_hot into the latch 66.4 fJ, the static current
  43.5 fJ, the first stage 29.9 fJ, the clock inverter 21.4 fJ, the equaliser
  pulse 19.6 fJ and the clock pin 9.0 fJ; the plain stage takes 25.6 fJ of
  static energy instead of 43.5 fJ. The latch's share is the hand-over, in
  which the latch tail turns on at the clock edge while the reset devices
  still hold the outputs low. A weaker tail saved only 6 fJ in the prediction
  (split_tail+latch_tail). The 120 fJ target needs most of that term gone,
  which takes a latch whose tail waits for the first stage, a change of
  topology.
- **Kickback.** No lever of the list changed the input pair, and none moved
  the kick by more than 0.5 mV: 15.3 to 15.8 mV predicted for the split-tail
  stage at 0.9 V and 11.1 to 11.4 mV for the plain stage, 10.03 mV simulated
  for the chosen point against the 10 mV row and the 6 mV target. These are
  not three attempts at the kickback row. The sketches' law (kick in
  proportion to the input pair's gate area, pair offset falling with its
  square root) says that halving the plain pair to reach about 6 mV raises
  its share of the offset by 1.4 times, with the offset already 6.2 mV.
- **Offset.** Three attempts (reset, latch_p, all) gave at best 4.10 mV
  predicted for the split-tail stage and 5.30 mV for the plain stage. The
  split-tail stage meets the 5 mV row (B3 4.25 mV simulated) but not the
  2.4 mV target. The chosen plain point misses the row with 6.22 mV.
- **Decisions after full scale at ss_cold and the delay there.** Two attempts
  (pulse, all) cut the predicted wrong decisions from 4 to 2 (split-tail) and
  from 3 to 1 (plain), but every confirmed candidate decides wrongly at
  ss_cold when the input switches 0.8 ns before CLK rises, so no delay at
  ss_cold exists to hold against 240 ps. The sign-off bench, which switches
  the input at the CLK falling edge, gives 384.5 ps at ss_cold and 0.6 V.
- **Area.** Three attempts (short_tails, the plain stage, dense pairs as a
  study) reached 1055.7, 626.5 and 542.0 um2 against the 480 um2 budget. The
  floorplan section above gives the levers that are left.

The architecture's risk table foresaw this outcome. Within the energy row,
neither input stage meets the kickback and offset rows together with the
clocked stages of B3, and the energy row itself is missed by the latch's
hand-over. The review must change the architecture: a latch stage without
the hand-over's ratio fight (energy, delay at ss_cold), and an input stage
whose kick does not grow with its gate area (kickback and offset together).

