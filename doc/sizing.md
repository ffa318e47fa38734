# Sizing

The comparator is sized from two kinds of numbers, and both come from the kit
at run time: the mismatch coefficients of sg13_lv_nmos and sg13_lv_pmos, and
their operating points at every corner of the specification. Four predictions
turn them into the figures that the sizing search will trade against each
other, and each prediction is compared with an ngspice run that does not use
its formula. This page covers that first part. The comparator's schematic, its
offset split by device group, the kickback, delay and energy predictions and
the search come with sizing parts 2 and 3.

    make devicedata   # operating-point tables into build/devicedata
    make crosscheck   # the kit's coefficients, then the four comparisons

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
each [[corner]] of signoff/comparator.limits.toml), one thread a run, shared
across the cores. It printed 1.1 s on 8 workers. The tables go to
`build/devicedata/DEVICE_CORNER.csv`, are not committed, and begin with a line
that says they were generated and by what.

| Axis | Values |
|---|---|
| L | 0.13, 0.2, 0.3, 0.5, 1.0 um |
| vds | 0.1 to 1.2 V in 0.1 V steps |
| vgs | 0 to 1.2 V in 25 mV steps |

Each device is one finger of W = 1 um, with source and body together, and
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

The current density that gives gm/ID = 12 at L = 0.13 um and vds = 0.6 V, and
its vgs, read with `Table.at_gmid(0.13, 0.6, 12)` from the tables of
`make devicedata`:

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
| regeneration_tau | tau = C_load / (gm_n + gm_p) at the metastable point |
| settling_tau | tau = C_node / gm_load |
| residue | what is left of a step after time t: step exp(-t / tau) |

The offset and ratio predictions are first order in the mismatch and take the
gm/ID of the devices at their bias. A mirror's output of m units counts as one
device of m W L. The regeneration constant leaves out the output conductance
of the four latch devices, and the settling constant that of the load, so both
read a few percent fast. The settling constant is small-signal: a full-scale
step that turns the diode load off settles more slowly than its residue says,
which is the recovery failure of finding 11 of the review.

The capacitances that the cross-checks pass in come from the tables. A latch
node holds its own drains and the other inverter's gates, and the other node
swings the opposite way, so its load is C + W_n (cd + cdg + cg + cgd)_n +
W_p (cd + cdg + cg + cgd)_p. A diode-connected load's gate and drain move
together, so its node holds C + W (cg + cd - cgd - cdg).

## Cross-checks

Each prediction is compared with ngspice at one point at tt. `make crosscheck`
printed:

| Check | Point | Prediction | Simulation | Ratio | Tolerance |
|---|---|---|---|---|---|
| Pair offset sigma | NMOS 4 by 0.5 um, 2.5 uA/um, vds 0.6 V, 100 samples, seed 1 | 3.929 mV | 4.065 mV | 0.967 | 20% |
| Pair offset sigma | PMOS 1 by 0.13 um, 5 uA/um, vds 0.6 V, 100 samples, seed 1 | 8.849 mV | 9.090 mV | 0.974 | 20% |
| Mirror ratio sigma | NMOS 1:2, units of 2 by 1 um, 5 uA, 100 samples, seed 1 | 4.504 % | 4.354 % | 1.034 | 20% |
| Regeneration time constant | NMOS 1 um, PMOS 2 um, L 0.3 um, 20 fF a node | 108.7 ps | 115.7 ps | 0.939 | 30% |
| Settling time constant | PMOS diode 1 by 0.3 um, 2.5 uA, 10 fF | 381.8 ps | 373.8 ps | 1.022 | 20% |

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
  figure by the same 14%.
- The latch bench finds the metastable voltage from an inverter with its
  input and output joined, then starts three latches from it with imbalances
  of 0.1, 1 and 10 mV. The figure is minus the slope of the time at which the
  two nodes are 0.6 V apart against the logarithm of the imbalance.
- The settling bench steps the current of a PMOS diode-connected node up by 2%
  in 1 ps and takes the time to 1 - 1/e of the final change.

`python3 -m iguardmatch.sizing.crosscheck --samples 500 --seed 2`, and the
same with `--seed 3`, put the sampling error of the 100-sample figures in
scale:

| Check | Seed 2 ratio | Seed 3 ratio |
|---|---|---|
| Pair offset sigma, NMOS, 500 samples | 1.044 | 0.966 |
| Pair offset sigma, short PMOS, 500 samples | 1.021 | 0.951 |
| Mirror ratio sigma, 500 samples | 0.992 | 0.933 |

Each tolerance catches a factor of 2 in either direction. The unit tests also
make each prediction with the other device's data and require it to fail
(`python3 -m pytest -q -s tests/test_sizing_crosscheck.py` printed these):

| Check | Swapped data | Ratio |
|---|---|---|
| Pair offset sigma, NMOS | PMOS mismatch coefficients | 0.551 |
| Pair offset sigma, short PMOS | NMOS mismatch coefficients | 1.701 |
| Mirror ratio sigma | PMOS mismatch coefficients | 0.589 |
| Regeneration time constant | the NMOS read from the PMOS table and the PMOS from the NMOS table, at the right biases | 0.511 |
| Settling time constant | the load read from the NMOS table | 0.706 |

The latch check runs at L = 0.3 um because at 0.13 um the two devices of a
balanced inverter have nearly the same transconductance a micron at the
metastable point. There, with the devices' tables swapped, the prediction
moved by 3 to 11% only, so the 30% tolerance would not see the swap. That
comes from a scan of the tables at tt over widths of 0.5 to 4 um, run while
the point was chosen and not kept as a test.

## What is left for part 2

The comparator's schematic, the offset split by device group with each group's
gain measured at the decision and checked against Monte Carlo runs with
mismatch in one group at a time, and the kickback, delay and energy
predictions with their own cross-checks. The offset prediction here is for a
pair on its own. The latch stage's offset and the length term above are the
first that part 2 must measure.
