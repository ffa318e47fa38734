Design review
=============

The project's "Design review of the architecture" lists its findings on the
plan of the library and the comparator. The tables hold findings 1 to 23, each
with its failing case, its severity as the review gives it, the fix taken into
the plan, and the test or run of this project that covers it. A finding whose
part is not built yet names the part that will cover it, and the comparator's
rows stand as open items in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain dynamic first stage (input pair 8 by 0.5 um) kicks INN by 30 to
       48 mV through 10 kohm and 200 fF in the planning sketch, against a
       10 mV row. A pair small enough for kickback breaks the offset rows.
     - high
     - A static NMOS preamplifier with diode loads, biased from IBIAS, in front
       of the double-tail stage. Kickback is budgeted by the sizing code.
     - Partly built. The sizing code's kickback prediction agrees with the
       kickback deck within 30% at ff_hot at 0.3, 0.6 and 0.9 V for both
       input stages (``tests/test_sizing_kickback.py``). The starting point
       kicks 8.0 to 14.9 mV (split-tail) and 8.5 to 10.1 mV (plain) at
       ff_hot. The kickback row at seven corners comes with its signoff
       bench.
   * - 2
     - With capacitance-only extraction the DC pair and mirror benches equal
       the schematic, so the primitive rows would read 0 for any layout, and
       a DC bench cannot see a drain-capacitance imbalance.
     - high
     - Both configurations extract with ``parasitics = "rc"``. The pair bench
       is dynamic.
     - ``signoff/primitives.toml`` sets ``parasitics = "rc"`` for every cell,
       and every built cell passes pex with it. The pair bench precharges both
       drains and lets the pair discharge them into their own extracted
       capacitance. Its stand-in tests hold it to a hand calculation within
       5%, with the extra drain capacitance on one side and then on the
       other. Fault ``drain_metal`` (2 um of extra Metal1 on one drain of
       igm_pair_centroid) must fail ``pair_offset_centroid``, and gave 1083
       to 1729 uV against the 100 uV limit. The mirror bench is DC, and its
       stand-in tests hold it to a hand calculation within 5% with a source
       resistance on one side and then on the other. Fault
       ``mirror_source_strap`` (one output source strap of igm_mirror
       narrowed from 210 to 160 nm) does not fail ``mirror_error`` and is a
       listed miss. The finding's example is a contact at 50 uA, and the
       mirror runs at the comparator's 5 uA, where one output finger needs
       about 400 ohm in its source to move the ratio by 0.5%. The narrowed
       strap moved the figure from -0.00092% to -0.00135% at ff_cold.
   * - 3
     - The long noise bench at seven corners would take about 100 minutes of
       CI and pass signoff's run limit.
     - high
     - CI runs the short form (40 decisions at each of 5 levels, tt only).
       The long form moves to ``make characterise``.
     - Not built. The comparator's noise bench will cover it, with the CI
       stage times recorded at each landing.
   * - 4
     - Ring cells with no transistor give the 3% resize fault nothing to act
       on, and a removed ring in an empty cell leaves nothing for the geometry
       test to flag.
     - medium
     - Each ring sign-off cell encloses a finger array. The geometry test
       fails on a MOS outside a closed ring of its tap type and on a guarded
       cell with no ring.
     - igm_ring_substrate and igm_ring_nwell each enclose a finger array.
       Faults ``resize_ring_substrate`` and ``resize_ring_nwell`` must fail
       LVS, and ``remove_substrate_ring`` must fail the geometry test. The
       unit tests check a ring with a one-grid gap, a missing ring and a
       closed ring.
   * - 5
     - Grouping gates by gate net alone merges the two halves of a mirror, so
       a shifted output finger passes.
     - medium
     - A device is the set of gates that share a gate net and a drain net.
     - The geometry test groups gates by gate net and the pair of diffusion
       nets, so two devices that share a gate stay apart. Its own tests
       include a 1:1 mirror with one output finger shifted 0.5 um, which
       fails, and centroids one grid apart, which pass, against two grids,
       which fail. Fault ``dummy_off_centroid`` must fail the geometry test
       on igm_pair_centroid. A common-centroid mirror is checked for each gate
       net, so the reference and output devices of igm_mirror, and of each
       row of igm_mirror_cascode and igm_mirror_p, must share a centroid. Its
       tests shift one output finger of a two-row cascode by 10 nm (passes)
       and 15 nm (fails), in each row.
   * - 6
     - The 40-sample mean row misses by chance with 6% probability at a sigma
       of 3.4 mV, and the fixed seeds keep such a miss.
     - medium
     - Offset sigma target of 2.4 mV and nominal offset at tt within 0.2 mV.
     - Not built. The comparator's offset rows and ``make mc`` will cover it.
   * - 7
     - The energy budget compared a supply-only sketch with a row that also
       counts the clock pin, which cut the margin to about 27 fJ.
     - medium
     - The sizing code predicts the figure that the bench measures. Schematic
       target of 120 fJ at ff_hot.
     - Partly built. The energy prediction counts the supply, the bias, the
       clock pin and the cell's own clock inverter, and agrees with a
       simulated cycle at ff_hot within 15% (189.7 against 184.5 fJ,
       ``tests/test_sizing_energy.py``). The energy row comes with its
       signoff bench.
   * - 8
     - With a +-100 mV alternating input the kickback bench measured the
       stimulus, because the input network never settles within a period.
     - medium
     - Inputs are held DC, and the deviation is taken from the source value.
     - Not built. The kickback bench and its stand-in with no coupling will
       cover it.
   * - 9
     - .noise needs a DC operating point, and the dynamic first stage has
       none in evaluation.
     - medium
     - .noise runs on the static preamplifier, and the double-tail stage's
       kT/C is added through the preamplifier gain.
     - Not built. The noise bench and its stand-in will cover it. See also
       finding 13.
   * - 10
     - In a one-row pattern D A B B A D with shared diffusion both ends belong
       to A, so the dummies load only A's drain.
     - medium
     - Patterns give every device of a group the same drain and source
       neighbours.
     - The pair generator puts every unit between two dummies, so every drain
       lies between gates of its own device, and refuses a pattern whose
       devices see different drain or source neighbours (tests in
       tests/test_pair.py, including D A B B A D with shared diffusion in
       both orders). The rows ``pair_offset_centroid`` and
       ``pair_offset_interdigitated`` are met at all seven corners after RC
       extraction (1 to 7 uV, user guide, Primitives, section Matching). The
       mirror generator uses the same rows. A dummy with the rail beyond it
       counts as a neighbour of its own kind, because at ff_hot such a dummy
       beside the output cascode's sources raised igm_mirror_cascode's output
       by 0.81%. The cascode row is therefore drawn tied, and the row
       ``mirror_cascode_error`` is met at all seven corners (-0.0076 to
       -0.0097%).

Second review
-------------

A second reader raised findings 11 to 13 by reading the plan. Two planning
sketches of the comparator's schematic then tested them at tt, ss_cold and
ff_hot and at thresholds from 0.3 to 0.9 V, and every case held. Findings 14
and 15 came from the sketches themselves. The measured figures below come
from the review's sketches, not from runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A 1 mV decision follows one at the opposite full-scale input. When CLK
       falls, the precharging double-tail nodes kick the preamplifier outputs
       up by about 0.2 V, the input step adds up to 0.18 V, and the diode
       loads stay off for more than 1 ns. Sketch point D decided wrongly in 26
       of 30 such cases. Every row of the first plan still passed, because
       each started from a settled input.
     - high
     - The delay bench precedes each measured decision with three cycles at
       the opposite full-scale input, switched at the CLK falling edge, and
       requires the correct output. The binding rows
       ``decision_after_full_scale`` (at 0.3, 0.6 and 0.9 V) and
       ``delay_threshold_range`` are added. A pulsed equaliser on the
       preamplifier outputs made all 30 decisions right in the sketch but
       raised the offset sigma, so the sizing study chooses the scheme.
     - Built in part. ``iguardmatch/sizing/predict.py`` predicts the
       small-signal settling time constant of a diode-loaded node and the
       residue of a step after a given time, and
       ``tests/test_sizing_crosscheck.py`` compares the time constant with an
       ngspice step response at one point, within 20%, in ``make test``. The
       prediction is small-signal, so it does not see the diode loads turn
       off, which is the failure of this finding. The rest is not built. The rows ``decision_after_full_scale`` and
       ``delay`` at seven corners come with benches part 1, and the recovery
       target of the search, with the input switched 0.8 ns before CLK rises,
       with sizing part 3. The delay against the switching time belongs to
       ``make characterise``, which is not built.
   * - 12
     - The comparator's threshold is its input common mode, and a 3-bit slice
       spreads seven thresholds over the input range. The first plan ran
       every row at 0.6 V only.
     - high
     - The threshold range is stated as 0.3 to 0.9 V. The NMOS preamplifier
       decides over that range in the sketch and fails at 0.15 V at ss. A
       complementary preamplifier was tried and failed at ss and -40 C. The
       binding rows ``delay_threshold_range`` and
       ``offset_systematic_threshold_range`` are added.
     - Not built. Both rows at seven corners come with benches part 1, and
       the search of sizing part 3 confirms its point at 0.3, 0.6 and 0.9 V.
       The offset sigma at 0.3 and 0.9 V belongs to ``make characterise``,
       which is not built.
   * - 13
     - The noise bench injected the double-tail stage's kT/C at the input,
       where the preamplifier's pole filters it away. With 0.40 mV from the
       preamplifier and 0.37 mV from the latch stage, the bench would print
       about 0.41 mV against a true 0.54 mV and pass the 0.5 mV row.
     - medium
     - Only the preamplifier's noise is injected, from a source whose band
       lies well above the preamplifier's. The latch stage's input-referred
       sigma is added as a root sum of squares and printed on its own.
     - Not built. The noise bench and its stand-in with a known latch-stage
       sigma will cover it. Neither is yet part of any open work item.
   * - 14
     - Sketch point D gives an offset sigma of 9.6 mV at 0.6 V and 25.8 mV at
       0.9 V (20 samples) against the 5 mV row. The double-tail stage
       contributes 11.4 mV behind a preamplifier gain of only about 2 at the
       decision, and the preamplifier 4.0 mV, mostly from its small loads.
       The equaliser of finding 11 raises the sigma to 17.1 mV. The first
       plan estimated 4.4 mV, because it counted only the double-tail input
       pair.
     - high
     - The sizing code splits the predicted offset by device group and checks
       the split against Monte Carlo runs with mismatch in one group at a
       time. The search weighs offset, recovery, delay, energy and kickback
       together, at both ends of the threshold range. If 5 mV cannot be
       reached with a static preamplifier, the architecture is changed at
       review, never the row.
     - Built in part. ``iguardmatch/sizing/predict.py`` predicts the offset
       sigma of a differential pair and the ratio sigma of a current mirror
       from the kit's mismatch coefficients, which
       ``iguardmatch/sizing/kit.py`` reads at run time.
       ``tests/test_sizing_crosscheck.py`` compares each with 100
       fixed-seed mismatch samples in ngspice at one point, within 20%, in
       ``make test``. The split over the comparator's device groups and its
       one-group Monte Carlo runs are in ``tests/test_offset_split.py``
       (the two groups over a fifth of the variance agree within 8%), and
       the joint search comes with sizing part 3. The rows ``offset_sigma`` and
       ``offset_mean`` come with benches part 1. ``make mc`` is not built.
   * - 15
     - With INN fed through 10 kohm and 200 fF and INP stiff, INN falls 1 to
       2.5 mV within 60 to 200 ps of CLK rising, inside the decision window,
       so alternating 1 mV decisions fail at tt and ff. A 10 mV peak
       kickback row does not protect a 1 mV resolution.
     - medium
     - ``make characterise`` measures the kick in the decision window as an
       offset with the reference network, the datasheet states it, and the
       sizing code predicts it.
     - Not built. The kick prediction comes with sizing part 2.
       ``make characterise`` and the datasheet are not built, and no open
       work item covers them yet.

Review of the revised plan
--------------------------

One reviewer read the plan after findings 11 to 15 and checked two faults
with short schematic runs of the sketch cell tpp1 at the same three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A full-scale step at INP turns the INN input device off and pushes its
       gate charge into INN. With INN behind 10 kohm and 200 fF, INN peaked
       15 to 22 mV from its source and was still 1.6 to 10 mV off, against
       the decision, at the next CLK edge. All 18 streaming decisions were
       wrong, while the kickback bench with DC inputs read 3 to 5 mV.
     - high
     - The kickback bench drives INP stiff through the streaming pattern of
       the delay bench as well as at DC levels, with INN behind the network.
       The sizing study holds the kick under full-scale steps to 6 mV. The
       delay bench keeps INN stiff because it measures the decision, and the
       datasheet states the reference impedance that 1 mV decisions after
       full scale need.
     - Not built. The kick prediction comes with sizing part 2 and the 6 mV
       target with the search of sizing part 3. The kickback bench, its row
       at seven corners and the datasheet are not built, and no open work
       item covers them yet.
   * - 17
     - The bisection decided at the first evaluation after a reset, when the
       preamplifier had never been equalised or kicked. In tpp1 at tt the
       sigma was 16.8 mV at the first evaluation and 20.3 mV at the second
       (12 samples, up to 8.1 mV apart in one sample), so the sigma row read
       about 17% low. The ramp (streaming) and the bisection (first
       evaluation) could also disagree about the interval.
     - high
     - Each bisection step and each confirmation runs two cycles and takes
       the second decision.
     - Not built. The offset bench and its stand-in with memory come with
       benches part 1.
   * - 18
     - The CI estimate of 30 s for an extracted offset run was timed on a
       plain double-tail. The sketch cell takes 11.4 s for 13 steps on the
       schematic (0.48 s a ns), so 61 runs would take about 5,800 s and CI
       about 67 minutes on 2 cores.
     - high
     - The CI table is recounted from the measured rate, with a coarser time
       step checked against a fine one, a 10 mV ramp and 7 bisection steps
       (78 uV). Both assumptions are measured at the first run and the table
       is corrected.
     - ``make test`` prints the time of each stage, and every landing
       records the CI stage times. The comparator's offset runs are not
       built, so no time of theirs is recorded yet. The first run of benches
       part 1 will give the measured rate.
   * - 19
     - The ramp spanned +-20 mV, but 6 of 12 samples of tpp1 and 6 of 20 in
       the sketch lay beyond it. No sigma could then be computed, nor the
       per-group cross-checks or the best figure of an unmet row.
     - medium
     - The ramp spans +-60 mV.
     - Not built. The offset stand-in with a set offset beyond the span,
       which must print no offset, comes with benches part 1.

Third and fourth sketches
-------------------------

The third sketch (t3) searched the topology on the schematic, and the fourth
measured the preamplifier alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The sizing budget took an offset sigma of 2.4 mV as reachable by
       sizing. The search of t3 reached 5.4 mV at best, at 148 fJ and 365 ps
       at ss_cold, and put the topology's floor at 6 to 8 mV within the
       120 fJ aim, because the diode loads hold the preamplifier gain near 2
       to 3.
     - high
     - The input stage is reopened. A study of the input stage alone (kick
       and offset against gate area for NMOS and PMOS pairs, a degenerated
       pair with split tails, a complementary pair) chooses the stage that
       the search starts from. The search may change the topology within the
       architecture's ports and rows.
     - Partly built. The schematic holds both input stages, and the user
       guide's page Sizing gives each stage's starting figures: offset sigma
       4.25 mV (split-tail) and 6.31 mV (plain) at tt and 0.6 V from 40
       samples. The search of sizing part 3 scored 17 candidates of both
       stages; none reached the 2.4 mV target (best predicted 4.10 mV,
       split-tail), and the chosen plain point gives 6.22 mV. The page
       Sizing records the attempts.
   * - 21
     - A complementary input pair looked like a cure for the kick of finding
       16, on the premise that an NMOS and a PMOS pair kick with opposite
       signs. Measured on the same inputs, their kicks add (8.6 and -10.5 mV
       together against about 5 mV each at ff and 0.6 V), because both
       common-source nodes follow INP. The PMOS half's outputs (0.24 to
       0.50 V) also cannot drive the NMOS double-tail input.
     - medium
     - The complementary pair is dropped as a kickback remedy. The study
       starts from the measured laws (kick in proportion to gate area, and a
       product of kick and offset variance near 100 mV\ :sup:`3` for NMOS)
       and from the split-tail stage with a current-limited coupling device
       (kick of 1.8 to 3.3 mV, flat over corners).
     - Built as far as the prediction goes. The kick prediction models both
       input stages and agrees with one transient at each of three thresholds
       within 30%. It found that the double-tail input gates' charge, taken
       from AN and AP at each CLK edge, is the largest term of the
       split-tail stage's kick.
   * - 22
     - The plan referred the latch stage's offset to the input through the
       preamplifier gain, so more gain would shrink it. With the split-tail
       preamplifier the gain at the decision rose to 3.0, yet the latch stage
       alone still gave 4.45 mV (t3 gave 4.42 mV at a gain of 3.4). The whole
       comparator reached 6.3 to 6.7 mV against 5 mV.
     - high
     - The sizing study treats the latch stage's own offset as a separate
       lever, through its cross-coupled pair, its reset devices, and how far
       the first-stage nodes fall before the latch fires. The offset split is
       measured at the decision and is not assumed to scale with the gain.
     - Built. Each device's sensitivity is measured by the offset deck at
       the second decision with a source in series with its gate, and gm/ID
       is read at the decision. At tt and 0.6 V the double-tail input pair
       and the preamplifier's pair hold 31.6% and 31.5% of the variance, the
       cross-coupled PMOS pair 15.2% and the reset devices 14.5%. The two
       largest agree with their one-group Monte Carlo runs within 8%.
   * - 23
     - At a 0.9 V threshold the input pair runs near triode, so the swings
       of the equaliser and the latch reach INN. The comparator kicked 12 to
       13 mV under full-scale steps with a preamplifier that kicks 6 mV
       alone.
     - medium
     - The kick prediction covers the whole comparator at both ends of the
       threshold range. The stretch row ``kickback_threshold_range``
       measures the kick at 0.3 and 0.9 V at tt, ss_cold and ff_hot in CI,
       and the search confirms it before layout.
     - Partly built. The kick prediction covers the whole comparator at
       0.3, 0.6 and 0.9 V. Runs at the seven corners outside the tests kept
       0.9 V within 10%. The
       confirmation runs of sizing part 3 remain, and the row
       ``kickback_threshold_range`` stands in ``signoff/pending``.

Area
----

The seventh measurement drew point B3's device groups one cell each with the
first generators, and the review that followed read the result against the
whole plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Nothing estimated the area before the layout. Drawn one cell each,
       B3's groups took 1142 um2 before routing and rings for 71 um2 of gate,
       against 600 um2 with the ring. Dummies between units, 2 um source
       shields, four buses a pair, a split-tail mirror of one-finger units
       and a 4 by 4 um gate capacitor took the area.
     - high
     - The comparator is drawn as a few shared rows in one ring of each
       kind. The primitives gain dense options (units sharing diffusion,
       low shields, several groups in one mirrored row), and each trade is
       measured by the pair bench and the drain balance on the drawn row.
     - Dense options built. igm_pair_dense is held by pair_offset_dense at
       seven corners. The floorplan cell of point B3 measured 1519.0 um2 and
       that of the point the search chose 626.5 um2 (``make floorplan``), so
       the area row stays open until rows are shared further.
   * - 31
     - A sum of row areas ignores that stacked rows take the width of the
       widest and that the rings add to every side. Rows summing to 389 um2
       stack to 504 um2, and to about 609 um2 with both rings.
     - high
     - The area figure is the bounding box of a floorplan cell drawn from
       the row plan, checked against klayout.db's box of its GDS, with a
       budget of 480 um2 until the first routed layout corrects it.
     - Built. ``make floorplan`` draws igm_comparator_floorplan, and its
       box agrees with klayout.db's box of the GDS to the grid. The area
       tests cover rows of unequal width in both orders, the budget's edge,
       a missing row, an unplaced group, a refused group and a garbled
       point.
   * - 32
     - The density trade was to be measured on the preamplifier's pair,
       whose drains are static. The nodes where 0.2 fF is 1 mV are the
       double-tail stage's first-stage nodes, and in a dense row with low
       shields the two drain buses face different neighbours.
     - high
     - The dense pair is signed off at the double-tail input pair's size
       through the precharged-drain pair bench. A dense row keeps a shield of
       its own net beside each drain bus, and the balance of each mirrored
       net pair is measured on the extracted row against 0.04 fF.
     - igm_pair_dense and pair_offset_dense (-3 to -57 uV), the Metal1
       fault on one drain, and the balance on the extracted cells: DA - DB
       of the dense pair 4.85 aF, OUTN - OUTP of igm_row_latch -1.98 aF and
       DIN - DIP -0.002 aF. With one gate level a net, DIN - DIP was
       -388.9 aF, so the row's gate bars now share a level a mirrored pair,
       split at the middle.
   * - 33
     - The area score served only B3's groups, and sign-off cells drawn at
       the point's size would change with every sizing commit.
     - high
     - The search builds each candidate's row plan from its own groups, and
       the dense sign-off cells stay at fixed, recorded points.
     - The dense cells are at fixed points in ``designs/primitives.toml``.
       The row plan is built by rules for both input stages, an unplaced
       group stops it with its name, a refused group makes the point
       infeasible, and ``make floorplan`` fails on a dense drawing that no
       signed-off point covers (fault dense_pair_widened). The search of
       sizing part 3 scores every candidate by this floorplan, and
       igm_row_latch_wide was added when the chosen point's reset devices
       took three fingers.
   * - 34
     - The new code paths came with passing cases only.
     - medium
     - A failing case for each: a refusal that names its cause, a shared end
       dummy removed and a group moved (geometry test), the dense pair's
       Metal1 fault, and a recorded digest of today's cells.
     - ``tests/test_digest.py``, ``tests/test_dense.py``,
       ``tests/test_row.py`` and the faults of the dense cells.

Open points of the first landing
--------------------------------

The first landing of the primitives named three weaknesses of the geometry
test, found by reasoning and not written as cases. A random draw of layout
mutations on the four first sign-off cells found a fourth: with one source
strip of igm_fingers_p deleted, the test found 4 devices where the design has
2 and still passed. LVS caught that mutation. Each point now has a case in
``tests/test_declared.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Weakness
     - Change
     - Case and outcome
   * - The test did not compare the devices it found with those the design
       declares.
     - With ``--designs``, every cell's devices are compared with the
       schematic devices that its generator writes from the parameters:
       count, type, nets, fingers, summed width and gate length.
     - igm_fingers_p without the Metal1 strip of its first source fails with
       "found 4 devices where the design declares 2". Each sign-off cell
       passes with its declaration.
   * - A dummy is known only by a gate on the body rail, so a dummy tied
       gate to source counts as a device.
     - The test does not take such a gate as a dummy. It fails, because the
       design declares no device with its gate on its own diffusion, and the
       message names the gate's net as that of a dummy tied to it instead of
       the rail.
     - igm_fingers_n with its left dummy tied to S fails with that message
       and on its end dummy. A dummy between two units tied to S on both
       sides fails as a missing declared dummy and a gate on S.
   * - No case put an NMOS inside an n-well ring.
     - A gate whose diffusion does not fit its well (n+ inside NWell, p+
       outside it) is reported with its place.
     - An NMOS array inside the n-well ring fails on each gate (n+ diffusion
       inside NWell). With the well under the band only, each NMOS gate
       fails as outside every closed substrate ring.
   * - The ring is checked for closure in diffusion only.
     - None. The tap diffusion is the guard ring, and its Metal1 only lowers
       its resistance.
     - The existing ring cases (a one-grid gap in the tap fails).

Open points of the offset and delay benches
-------------------------------------------

The first sign-off runs of the offset and delay benches on the schematic
showed two weaknesses of the offset bench as planned and one of the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Weakness
     - Change
     - Case and outcome
   * - A bisection that ends next to an edge of the ramp's interval was taken
       as an offset outside the interval. It can also be an offset within the
       last bisection step of the edge, and the nominal cell sits within
       microvolts of 0 mV, a ramp level.
     - Where the bisection ends next to an edge, one more step decides at the
       edge from a reset, and the offset is refused only when that step
       decides against the ramp. An undecided edge step counts as agreeing.
     - Before the change, every nominal run at tt, ss_cold and ff_hot printed
       no offset. After it, every corner prints +0.039 mV. Stand-ins with
       +0.03 mV (kept) and with a memory that moves the reset decisions out
       of the interval (refused) are in ``tests/test_comparator_benches.py``.
   * - The planned cross-check steps the input about the offset in one
       transient, so each step follows a decision on the other side.
     - None. The cross-check keeps the streaming order.
     - With XMP2 10% wider, the -0.2 mV step after the +0.2 mV step decides
       OUTP. The cell keeps about 0.2 mV of hysteresis after an OUTP
       decision. The case is a listed expected failure in
       ``tests/test_offset_check.py``.
   * - The cell as drawn decides the -1 mV input after three cycles at 1.2 V
       wrongly at 11 of 21 corners and thresholds, and is slower than 300 ps
       at ss_hot, and at 0.9 V at ss_cold and fs.
     - None in the benches. The sizing search (part 3) must mend the
       recovery and the delay.
     - The rows stand in ``signoff/pending`` with their figures. The fault
       tail_halved cannot be caught until the delay item passes.
   * - At ss_cold and 0.3 V the plain preamplifier's tail had no headroom,
       and both outputs stayed between the rails; sign-only benches passed.
     - Output-level bench and row; a tail bypass, since replaced by the
       PMOS pair of the next row.
     - Row met at every corner.
   * - At ss_cold and 0.3 V, six of ten mismatch samples decided inputs
       100 mV below the threshold wrongly.
     - PMOS pair fed from the tail deficit, folded into the loads; a
       mismatch level row.
     - Every sample right at four corners; fold_crossed caught.
