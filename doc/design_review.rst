Design review
=============

The converter plan was taken apart before any design work, by working concrete
cases through it at the worst corner with real loads and parasitics and by
recomputing its budgets. Each finding below came with a failing case, and the
Fix column gives the change that removes it where one was made. No limit of the
specification was eased. If you change the architecture, put the change through
the same kind of review and add its cases here.

The last column names the test or sign-off run that keeps each case covered.
Where that part of the design is not built yet, the column names the part that
will bring the test, and the case stays open in ``signoff/pending`` until then.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capacitor weights taken from full-swing bottom-plate steps move a top
       plate by 0.9 V and cut off one preamp input device. On ideal capacitors
       with a real lvt pair (W 40, L 1) the MSB-side weights read 539.8, 270.4,
       132.6 and 64.9 LSB instead of 512, 256, 128 and 64, which is a false DNL
       of 7.9 LSB at mid-scale (6.7 at ss_hot, 8.7 at ff_cold). The DAC faults
       could then never turn a passing DNL row into a failing one.
     - blocker
     - The weights are measured at balance by an ``.ac`` source on vref over
       eleven DAC words, with the floating nodes held at vcm through 1 Tohm
       bench resistors.
     - ``tests/test_weights.py::test_ideal_capacitors_with_the_real_comparator``,
       which runs the linearity bench's weight deck on ideal capacitors with
       the schematic comparator on the top plates and holds the DNL under
       0.05 LSB (it reads 0.00000 LSB), and the planted faults
       msb_unit_missing and bridge_unit_large, which both fail dnl_corners.
   * - 2
     - The CI budget did not fit. Loading the kit's models takes 4 s and a
       500 ns transient of the extracted core about 50 s of one core. The
       benches needed about 43 core-minutes and the three ADC faults about 62,
       because each fault is a new extraction plus its row's whole bench, so
       adc_core alone took about 60 minutes on 2 cores.
     - blocker
     - Weights come from ``.ac`` in one ngspice process (about 15 s a run), the
       carry conversions run as one transient per corner, and the budget is
       about 105 core-minutes (about 55 minutes on 2 cores). The first cut, if
       one is needed, moves conversion codes out of CI and never touches the
       Monte Carlo count or the corners.
     - ``.ci/run`` prints the time of every step, and the README keeps the
       measured table.
   * - 3
     - The non-unit P and N bridges cannot share a centroid. A single 81.3 fF
       bridge (6.225 um square) among 6 um units on a pitch of at least
       7.2 um leaves the P and N centroids 0.24 um apart, and moving whole
       units gets no closer than 0.017 um, against a limit of 0.005 um.
     - blocker
     - Each bridge is drawn as two equal MIMs in parallel, placed
       point-symmetric about the array centre. The sizing report gives the
       bridge ratio at the capacitance corners as well.
     - The geometry bench on the comparator and the cdac (centroid row), and
       ``tests/test_geometry.py::test_bridge_larger_than_a_unit``, in which
       one large bridge a side misses the limit and two halves at b and -b
       meet it.
   * - 4
     - The LSB top plate swings outside the rails. At code 991 (vinp 1.744 V,
       vinn 0.056 V) the two LSB top plates reach -0.81 V and 2.56 V in the MSB
       trial. A vcm switch on that node turns on, the plates recover to
       -0.45 V and 2.24 V, and the last compare is off by 5.9 LSB (5.6 at
       ss_hot, 7.0 at ff_cold).
     - major
     - The bridge node carries no switch and no diffusion. Only capacitors
       touch it, and every bench sets its initial condition.
     - The figure bridge_node_devices of the geometry bench, held to 0 on the
       extracted cdac by
       ``tests/test_cdac_geometry.py::test_bridge_nodes_touch_capacitors_only``
       and checked on small netlists in
       ``tests/test_geometry.py::test_bridge_node_devices``. The conversion
       bench at codes 991 and 992 comes with the whole core.
   * - 5
     - The MSB trial had 5 ns to settle while every later trial had 16 ns.
       With a reference path resistance ratio of 3.26 at ss_hot, the P and N
       time constants (1.90 ns and 2.55 ns) leave 56 mV (18 LSB) of
       differential error at the first latch edge, so code 512 converts as 511.
     - major
     - ``sample_top`` falls at 109 ns and ``sample`` at 114 ns, which gives the
       MSB trial the same 16 ns as the others. The reference paths are sized
       together to settle to a tenth of an LSB within 16 ns at every corner and
       at the sf and fs crossings.
     - Conversion bench: codes 511 and 512 at ss_hot and ff_cold, and the sf
       and fs crossings outside CI.
   * - 6
     - The N-side LSB dummy had two states in the plan. A model with the dummy
       at vref against a core with it at ground puts every code centre exactly
       on a transition (the centre of code 512 at +1.758 mV is the 511 to 512
       transition), so carry_codes passes or fails on the sign of a
       sub-millivolt offset.
     - major
     - Both dummies are at ground from the end of track onward, in every
       trial. The bench also measures the offset at one known code and passes
       it to the behavioural model.
     - ``tests/test_sar.py::test_ideal_transitions_sit_on_the_half_lsb_grid``,
       which puts the 511 to 512 transition of the model at +LSB/2 with both
       dummies at ground. The linearity bench prints the DAC's offset at code
       512 (offset_lsb). The conversion bench is not built yet.
   * - 7
     - ``inoise_total`` integrates a flat input-referred density and grows
       with the stop frequency. For one lvt preamp at tt it read 0.39, 0.66,
       1.05 and 1.33 mV for stops at 1, 3, 10 and 100 GHz, while the output
       noise over the gain settled at 0.25 to 0.28 mV. A 10 GHz sweep would
       fail a preamp that meets the 0.5 mV row, and the trnoise source of the
       SNDR loop would inherit the error.
     - major
     - noise_mv is the preamp's ``onoise_total``, with the latch as its load,
       swept to at least ten times its bandwidth and divided by its
       low-frequency gain. The bench prints the gain and the bandwidth.
     - The comparator_noise bench, and ``tests/test_comparator_noise.py``,
       which runs it at two stop frequencies that must agree within 5 % and
       holds it against the integrated hand formula.
   * - 8
     - Diode-connected PMOS loads cannot give a preamp gain of 8. With
       pfet_01v8 near 1.0 V of threshold the best saturated gain was 1.7 at tt
       (4.0 with some lvt and load choices at ss_hot), so a latch pair of
       8.7 mV to 19.9 mV sigma adds about 5 mV of input offset against the
       3 mV row. A cascoded tail needs about 1.04 V of headroom while the tail
       node sits at 0.21 V to 0.33 V.
     - major
     - Poly resistor loads sized for a gain of at least 8 at every corner,
       ss_hot included (26 kohm gives 8.0 at tt but only 6.6 at ss_hot), and a
       single wide tail device.
     - ``tests/test_sizing.py`` checks the preamp gain at all corners.
       comparator_offset includes the latch, and comparator_noise prints the
       gain.
   * - 9
     - The bridge is exact only at the nominal MIM value. The unit is 65.3 fF
       at low and 87.0 fF at high capacitance, while C_p is wiring and does not
       follow. Each unit's worth of C_p adds about 0.12 LSB of DNL at ss_hot
       and 0.14 LSB at ff_cold, and rows with samples run at tt only, so
       linearity was never judged at the extreme corners.
     - major
     - C_p is kept under 1.5 units. The specification carries dnl_corners,
       inl_corners and sndr_corners, which run at every corner without
       mismatch, and low_margin_corners and high_margin_corners for the ROM.
     - The dnl_corners, inl_corners and sndr_corners rows of the linearity
       bench at tt, ss_hot and ff_cold on the extracted cdac. The extracted
       equivalent C_p is 1.29 units.
   * - 10
     - The ROM read path inverted every bit. With a via storing 0, a
       discharged bitline drives its sense inverter high, so all 80 bits read
       wrong and the margin rows measured the wrong bitlines (about -0.9 V).
     - major
     - A via stores a 1. The margins are defined on the bitlines, discharged
       or held high, as low_margin_mv and high_margin_mv.
     - Trim ROM: rom_read on the signed-off pattern and on the all-0 and all-1
       patterns, and a test of how the margin code classifies bitlines.
   * - 11
     - The shield check as first written flags every correct array. Magic's
       cap_mim_m3_1 draws a metal4 plate on the top-plate net over each unit's
       MIM, directly above that unit's own driven metal3 bottom plate, so every
       top-plate net failed.
     - major
     - A shielded route is the top-plate net's metal4 outside the capm shapes
       of its own units. A separate check keeps the metal4 over each capm
       within that unit.
     - ``tests/test_cap_array.py::test_shield_strip``, in which a two-unit
       array drawn by the unit-array placer gives 0 and the same array
       without the metal3 under its track gives 1, and the fault
       cdac_shield_removed, which the shields row catches.
   * - 12
     - A stretch row in ``signoff/pending`` makes sign-off fail. signoff
       rejects a pending row under which nothing fails, and a stretch row never
       fails, so listing sfdr, decision_time or area turned CI red.
     - major
     - ``signoff/pending`` lists a missed stretch row under a key of the
       project's own (``stretch:adc_core:sfdr``) with its best figure, never
       under signoff's key. Every ``unbuilt`` row must name a cell or fault
       that no configuration holds yet.
     - ``tests/test_pending.py`` reads the locked limits, the configurations
       and the pending list, and fails on a stretch row under signoff's key,
       a missing binding row or a stale ``unbuilt`` row. After every
       ``signoff run``, ``make signoff`` runs ``codara.checks.pending``,
       which fails when a stretch row that signoff reports missed or not
       measured is not listed, when one that it reports met still is, or
       when the listed reason does not quote the reported figure
       (``tests/test_stretch.py``).

Two findings on the preamp loads were merged into finding 8.

Findings on the capacitor DAC plan
----------------------------------

After the comparator was built, the plan's capacitor DAC, geometry check and
linearity parts were worked through once more with small ngspice decks on the
kit's models and a numpy model of the split DAC.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A correct array that passes the kit's DRC fails the shield check. The
       kit keeps other metal3 1.2 um away from a MIM bottom plate, so every
       top-plate exit crosses at least 1.2 um of metal4 with no metal3 below
       it, and each of the 130 exits would count as a missing shield.
     - major
     - A unit's keep-out zone (its bottom plate grown by 1.2 um) counts as part
       of the unit. Shields are needed beyond it, and no bottom-plate route may
       enter the zone of another unit.
     - ``tests/test_cap_array.py::test_shield_strip`` on an array from the
       placer (the same two-unit array passed the kit's DRC in a scratch
       signoff run), and ``tests/test_geometry.py::test_shields`` for routes
       in a foreign zone.
   * - 14
     - The bridge's plate edges drift at the capacitance corners. The kit
       moves every edge by 0.055, 0.15 or 0.245 um, so two 4.27 um halves
       beside 6 um units change their ratio by about -1.2 % and +1.2 %, about
       0.37 LSB at every array boundary with opposite signs at the two
       corners. With a 3.5 um unit and 1.5 units of C_p, dnl_corners reached
       0.82 LSB at ff_cold.
     - major
     - The sizing adds the edge drift and the C_p drift and chooses the unit,
       the halves and the C_p limit from the sum, with margin.
     - ``tests/test_sizing_cdac.py`` against hand figures for the edge drift
       and the boundary DNL, ``tests/test_weights.py::test_extracted_weights_against_the_sizing``,
       which holds the boundary DNL of the extracted weights at ss_hot and
       ff_cold within 0.05 LSB of the sizing's sum, and dnl_corners on the
       extracted cdac.
   * - 15
     - CI did not fit 2 cores. The three geometry faults were each budgeted as
       an extraction and the schematic linearity runs were missing, about 130
       core-minutes in all.
     - major
     - The DNL faults fail dnl_corners in three runs each, and the 30
       schematic samples run in ``make mc`` only.
     - The step times that ``.ci/run`` prints, in the README. The three
       geometry faults took about 6 s each in the 8-core run. The two DNL
       faults fail dnl_corners in three linearity runs each.
   * - 16
     - The centroid construction contradicted the twin rule. A P unit at the
       centre, or a P pair at x and -x, leaves no free site for its N twin.
     - minor
     - P takes sites that sum to zero with no two opposite, N takes their
       negatives, the centre is a dummy, and each bridge has its own pair of
       sites at b and -b.
     - ``tests/test_cdac_layout.py``, which checks N against P site by site,
       that no site is shared, that the P sites sum to zero with no two
       opposite, and where the bridge halves sit, and the centroid row of the
       geometry bench with the fault cdac_unit_swapped.
   * - 17
     - The input weight was never measured. A model that takes full scale
       from the bit weights alone moves every code centre by
       (c - 511.5)/1024 LSB, about 0.47 LSB at codes 31 and 991.
     - minor
     - A twelfth analysis drives every bottom plate together and gives the
       input weight, from which the model takes full scale.
     - ``tests/test_sar.py::test_code_centres_half_an_lsb_from_both_transitions``,
       which also shows that full scale from the bit weights moves code 31 by
       480/1023 LSB, and the linearity bench, which measures the input weight
       in its twelfth analysis.

Findings on the switch and whole-core plan
------------------------------------------

Before the switches and the whole core were built, the plan's switch, whole-core
and conversion parts were worked through with the on-resistances and
capacitances measured on this machine and small ngspice decks on the kit's
combined models.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The top plates leave the rails at the start of track. After code 31,
       with the next input at code 992, ``sample`` and ``sample_top`` rose
       together. The input gates carry the bottom plates from the old code to
       the new input within about 1 ns, far faster than a top-plate gate sized
       only to settle within track, so ``top_p`` peaked at 2.2 V to 2.3 V at
       tt and 2.4 V to 2.5 V at ff_cold, and ``top_n`` fell to -0.5 V to
       -0.6 V. The top-plate gate's junctions conduct, and the preamp input
       device that is off sees about 2.4 V from gate to drain.
     - major
     - The register loads d = 512 at 450 ns, while ``sample`` is low, so the
       bottom plates wait at the MSB trial pattern. ``sample_top`` rises at
       0 ns and ``sample`` at 5 ns, and the step at a top plate stays under
       about 0.9 vref/2.
     - The rule is in the timing of the switch benches
       (``codara/analysis/settling.py`` raises ``sample_top`` at 0 ns and
       ``sample`` at 5 ns, and the top_switch bench in
       ``codara/characterise/switches.py`` settles a top plate of 33 units
       after a step of 0.45 vref at 5 ns). The conversion bench will print the lowest and highest
       top-plate voltage over the whole transient at every corner and hold
       them within -0.3 V and vdd + 0.3 V. It is not built yet
       (``unbuilt:cases:msb_trial_preload``).
   * - 19
     - The trial settling budget left out the preamp. Its output time
       constant was 0.65 ns, 0.73 ns and 0.58 ns at tt, ss and ff without load
       and 1.25 ns to 1.43 ns with 20 fF of latch input. In cascade with a DAC
       sized for 8.5 time constants in 13.6 ns, the error at the latch edge,
       referred to the input, was 1.8 to 4.8 times the DAC-only figure, 0.18 to
       0.5 LSB for a full step.
     - major
     - Settling is judged at the preamp output at the latch edge. The switch
       sizing takes the DAC pole in cascade with the preamp pole, loaded by
       the latch, at every corner and crossing.
     - ``tests/test_sizing_switches.py``, which holds the cascade against the
       sum of exponentials and a step-by-step integration, and a group's time
       constant against a transient of the schematic cell, and
       ``tests/test_settling.py``, which steps the word from 512 to 768 and
       from 512 to 256 on the extracted core at tt, ss_hot and ff_cold and
       holds the preamp's output at the latch edge, referred to the converter
       input, within 0.1 LSB of its settled value (``make characterise`` adds
       the sf and fs crossings). The extracted core misses at tt (+0.187 LSB),
       ss_hot (+0.108 LSB) and fs_hot (+0.134 LSB): the DAC has settled, but
       the extracted preamp's loaded pole is 2.3 ns to 2.95 ns against the
       schematic's 0.96 ns to 1.25 ns that the switch sizing budgets. The
       misses are listed (``plan:adc_core:settling``) and held as listed
       misses in the test.
   * - 20
     - The conversion bench compared codes at their centres with a model that
       had no comparator offset. A comparator with 2 mV of systematic offset
       and 1.5 mV sigma passes both offset rows, yet moves every transition by
       about 0.6 LSB, so all six code centres could decode wrongly on a design
       that meets the specification.
     - major
     - The model takes the offset of the extracted comparator inside adc_core
       at the same corner, found by the comparator_offset method, and the
       bench prints it.
     - Conversion bench, not built yet (``adc_core:spec:carry_codes``).
   * - 21
     - The two top-plate routes were to run on neighbouring tracks with ground
       only outside the pair. Along their shared edge neither route has
       grounded metal4 beside it, so the shield rule counts two missing
       shields on a correct layout.
     - minor
     - The routes run in the order ground, top_p, ground, top_n, ground.
     - ``test_finding_21_top_plate_routes_need_ground_between`` in
       ``tests/test_geometry.py`` (the pair on neighbouring tracks counts two
       missing shields, the order ground, top_p, ground, top_n, ground none),
       ``test_bundle_order`` in ``tests/test_core_layout.py`` on the built
       core, and the geometry bench on adc_core in
       ``signoff/adc_core.toml``.
   * - 22
     - At ss_cold a top plate kicked above vcm at the start of track is not
       back at vcm when ``sample_top`` opens, so a conversion after a large
       input step is wrong.
     - major
     - Open.
     - Conversion bench, not built yet (``unbuilt:study:crossings``).

Cases from a second review
--------------------------

The cases below came from a second review of the plan. The outcome column gives
the state of each case in this release.

.. list-table::
   :header-rows: 1
   :widths: 3 34 27 36

   * - #
     - Failing case
     - Fix
     - Outcome
   * - 1
     - Nothing states when the DAC bits go to the MSB trial pattern. A
       register that loads 512 only when ``sample`` falls lets the switches
       connect the old code first. With an old code of 0 and vinp at 1.8 V, the
       P top plate heads for -0.9 V and the junction of the top-plate switch
       conducts.
     - The register loads d = 512 during track, before ``sample`` falls, and
       holds it until the first falling edge of ``latch``.
     - Not built yet. The conversion bench will run a conversion from code 1
       to code 1022 with a realistic register delay
       (``unbuilt:cases:msb_trial_preload``).
   * - 2
     - The ROM output is valid only for a short, undefined time, because a
       floating precharged bitline droops by leakage and there is no keeper
       or output latch. The margin rows use a sense instant that is not
       defined.
     - A weak PMOS keeper on every bitline, a defined precharge time and
       earliest read time, the low margin measured at that read time and the
       high margin after a long hold.
     - Not built yet. It comes with the trim ROM
       (``unbuilt:cases:rom_bitline_keeper``).
   * - 3
     - Acceptance before extraction is not planned. A bridge sized for the
       extracted C_p (up to 1.5 units, Cb = 33.5/31 C) gives a DNL step of about
       1.4 LSB on the schematic netlist, where C_p is absent.
     - The linearity and conversion benches also run on the schematic
       netlists, with the sizing value of C_p added as an explicit capacitor on
       each bridge node.
     - Built for the linearity bench. ``tests/test_acceptance.py`` runs
       ``signoff sim signoff/adc_core.toml linearity --schematic`` at tt,
       ss_hot and ff_cold in CI and ``make mc`` adds 30 samples, both with the
       sizing's C_p on each bridge node. The conversion bench is not built yet
       (``unbuilt:cases:schematic_acceptance``).
   * - 4
     - The offset search could draw new mismatch on every reset and so
       understate sigma.
     - None needed. The comparator_offset bench steps the input with
       ``alter`` and reruns the transient without a reset.
     - The case does not hold here. With ngspice 45 and the kit's tt_mm
       models, a search repeated in the same run, and again after a
       ``reset``, gave the same offset to the last digit (2.246857 mV at seed
       7, from ``tests/test_comparator_offset.py``), so one mismatch draw holds
       for the whole search. The test repeats the search on every run, and a
       second test finds a known 3 mV offset of either sign.
