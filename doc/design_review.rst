Design review
=============

The project's "Design review of the architecture" lists ten findings on the
plan of the library and the comparator. The table gives each one, the fix
taken into the plan, and the test or run of this project that covers it. A
finding whose part is not built yet names the part that will cover it, and
that part stands in ``signoff/pending``.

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
     - Not built. The comparator's kickback row at seven corners and the
       sizing code's kickback prediction will cover it.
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
     - Not built. The comparator's energy row and the sizing code's energy
       prediction will cover it.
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
       case 3 of the second review.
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

A second reader of the plan raised three cases, found by reading and not by
simulation. Each holds for the plan as written. None of the parts they concern
is built yet, so no simulation could show them here, and each stands in
``signoff/pending`` with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Rule for the part
   * - 1
     - Every bench starts its measured decision from a settled operating
       point, so a preamplifier that does not settle within one 2 ns period
       after a full-scale input of the other sign passes every row.
     - The delay bench and the offset confirmation precede each measured
       decision with a clock cycle at the opposite full-scale input, switch
       the input at a stated setup time before CLK rises, and require the
       correct output (row ``decision_after_full_scale`` of the
       specification).
   * - 2
     - The flash slice puts thresholds from about 0.15 to 1.05 V. An NMOS
       input pair is off at the low end and in triode at the high end, while
       every row runs at 0.6 V.
     - The threshold range is stated before sizing (0.3 to 0.9 V), and the
       offset and delay benches also run at its two ends (rows
       ``delay_threshold_range`` and ``offset_systematic_threshold_range`` of
       the specification).
   * - 3
     - The noise bench injects the double-tail stage's noise at the input,
       where the preamplifier's pole filters it, so the fitted sigma reads
       low (about 0.41 mV against a true 0.54 mV at the case's values).
     - The bench injects only the preamplifier's noise, in a band well above
       the preamplifier's pole, and adds the double-tail stage's
       input-referred sigma to the fitted sigma as a root sum of squares.
