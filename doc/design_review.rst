Design review table
===================

This table holds the result of the design review of the plan: the findings
O1 to O5, L1 to L5 and B1 to B5 of the first round, P1 to P5 of the review of
the plan changes, the two cases of the second plan review, D1 to D4 of the
review of the column driver's design (``doc/coldrv.md``) before its layout,
D5 from the study of the driver's droop on EN edges, Q1 to Q5 of the
review of the plan changes after the driver landed, and X1 to X7 of the
review of HVCOLDRV_X8 and HVTBUF_X8. That review was asked for before
their layout; the layouts were drawn while it ran, and its figures come from
the schematics and, once they existed, the extracted cells. K1 came out of
the kit comparison (``doc/studies/kit_comparison.md``), whose bench holds
EN at the cell's own rail. H1 to H10 are the review of the hit latch's
design (``doc/hitlat.md``, ``cdl/HVHITLAT_X1.cdl``). It was asked for before
the layout, but the layout, the critical-charge bench and the latch's
characterisation were built while it ran; its figures come from the
schematic at tt and ss, with fs, sf and ff where it says so. E1 came from a
run of the EN-edge benches split into their events.
For each you find the failing case, its severity, the fix in the plan, and
what shows the fix. Where the part is not built yet, the last column names its row in
``signoff/pending``.

Severity is one of three:

- high: a faulty cell, figure or block would pass sign-off, or CI would fail
  on every run;
- medium: a figure or check would be missing or weak, and another check would
  still catch most faulty parts;
- low: cost or tidiness only.

The runs named are ``make test`` (the unit tests under ``tests/``, then
``make characterise``, ``make study-cases``, ``make block`` and ``signoff run
signoff/hvcol.toml``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - O1
     - HVINV_X1 alone: ring Activ outside ThickGateOx trips TGO.a and TGO.b,
       and side ntap1 segments lack NWell past the side edges (NW.e1)
     - high
     - ThickGateOx, NWell and pSD reach past the PR boundary by ring
       half-width + 0.27, 0.62 and 0.03 um in every cell
     - ``tests/test_template.py::test_extensions_past_the_boundary``; signoff
       ``drc`` on each lone cell and ``abutment``, both passing in
       ``make test``
   * - O2
     - HVFILL_X1: Activ and pSD notches (Act.b, pSD.b) in every one-site gap
       of a block
     - high
     - side ring segments exactly one site wide, centred on the side edges;
       a one-site cell is one solid tap column
     - signoff ``abutment`` with HVFILL_X1 among the cells, passing in
       ``make test``; signoff ``routed`` on the column slice of
       ``make block``, whose rows alternate N and FS and hold HVFILL_X1 in
       both, passing DRC in ``make test``
   * - O3
     - the flow rejects two three-state drivers on one bus, removes a buffer
       or swaps a skewed inverter, and the block loses cells silently
     - high
     - netlist in as SYNTH_NETLIST_FILES, repairs skipped, set_dont_touch on
       every instance and the bus, master counts checked against the netlist
     - ``make block``: ``python -m hvcol.block`` finds every master of
       ``block/column_slice.v`` in ``6_final.odb``, and signoff ``routed``
       passes, both in ``make test``. ``tests/test_block.py`` fails the check
       on an instance missing, one extra, a fill width absent, an unknown
       master, a garbled netlist or listing, and a check that cannot run.
       HVTBUF_X4 and HVCOLDRV_X4 share the three-state ``column_bus``, which
       the flow took with both drivers in the CI run of 0dfea2d
   * - O4
     - HVCOLDRV_X4: segment-gate charge on the supply pins hides a near-zero
       through-current, and the swapped-skew fault stays inside it
     - high
     - shoot-through measured per output device, with the definition that
       case 1 below fixes (channel current, not source-lead current)
     - signoff's ``shoot_coldrv`` and ``shoot_tbuf`` benches
       (``hvcol/benches/shoot.py``) on the extracted cells at tt and ss, CI run of
       863692e: HVCOLDRV_X4
       reads 0.024 to 0.065 fC, HVTBUF_X4 0.090 to 0.707 fC, against rows of
       60 fC (``doc/coldrv.md``). Gate charge never enters, since only the
       output devices' channel current is integrated
   * - O5
     - HVTCNT_X1 node with a 50 ps tail: keeper charge about equals C x VDD/2,
       so the Qcrit hand check cannot catch a factor of 2
     - medium
     - hand check on a plain cross-coupled latch with a short pulse; DICE pairs
       struck together give a finite Qcrit
     - not built: ``project:second:qcrit``, ``project:bench:qcrit``
   * - L1
     - swapped HVINVHT/HVINVLT sizes fail only bbm_gap_ps, and no
       shoot-through row exists for the fault to name
     - high
     - binding rows shoot_rise_fC and shoot_fall_fC at tt and ss; the fault
       names the shoot-through row
     - the rated-load rows stand and pass, but at 2 pF the fault
       ``swapped_skew`` read 0.36 fC at tt and 0.55 fC at ss against 60 fC
       in the faults check of the CI run of 863692e, because the bus holds Z
       at its rail while both first segments conduct. The fault now names
       the least-load row shoot_fall_least, which catches it (row Q4)
   * - L2
     - EN rising with Z at the opposite rail turns all segments on at once
       while A-edge benches pass; EN falling leaves Z floating, so a 50 %
       disable measure never crosses
     - high
     - order and noise benches add EN edges for A = 0 and 1; hand-over bench
       with handover_fC; disable measurement stated in the library header and
       tried with ``signoff run --only arcs`` first
     - signoff's ``order`` bench (``benches/order.sp``) on the extracted
       HVCOLDRV_X4 in the CI run of 0dfea2d: EN rising onto Z at VDD (A = 0) and at VSS
       (A = 1) turns the segments on in order, least gaps 413 and 485 ps at
       tt and 634 and 736 ps at ss, and the bench fails a run whose Z is not
       at the opposite rail before the edge. With the no_delay_element fault
       the EN rising gap from pull-up segment 2 to 3 is -0.7 ps at tt, under
       the min_gap_tt bound of 164.5 ps, as on A rising.
       The disable measurement (a 100 kohm pull to the opposite rail, Z
       leaving its rail by 10 % of VDD) is stated in the Liberty header, and
       signoff ``arcs`` passes HVTBUF_X4 in ``make test`` but notes that it
       does not simulate three_state_disable entries: the own tests in
       ``tests/test_three_state.py`` stand in (``project:tool:disable_arcs``).
       The ``handover`` bench hands the bus over at EN edges both ways
       (row D1). The ``noise_en`` bench raises EN onto Z held at either rail,
       with EN from two HVINV_X1 on each cell's own rails, and takes each
       rail figure on its own EN rise. Against HVTBUF_X4 the droop ratio is
       0.285 at tt and 0.644 at ss, and the bounce ratio 0.329 and 0.720,
       against 0.375: listed misses at ss (``hvcol:spec:droop_ratio_en``,
       row D5, and ``hvcol:spec:bounce_ratio_en``, row E1). The peak rows
       pass
   * - L3
     - a fixed 20 ps order margin passes the no-delay-element fault, and
       sorted crossing times hide an inverted order
     - high
     - signed gaps in the designed order, bound a stated fraction of the
       designed spacing per corner, unit tests in both orders and with a
       missing crossing
     - ``hvcol/benches/order.py`` with ``tests/test_order.py`` (unequal times in both
       orders, a missing crossing, a gap one step under the bound), passing in
       ``make test``. Bound: half the designed spacing, 164.5 ps at tt and
       250.5 ps at ss, rows min_gap_tt and min_gap_ss of the ``order`` bench,
       which the extracted cell meets with 413 ps (tt) and 634 ps (ss) in
       the CI run of 0dfea2d. With the second pull-up delay element removed (fault
       ``no_delay_element``) min_gap_ps is -0.7 ps at tt against 164.5 ps
       in that run's faults group, which catches it on min_gap_tt, and
       -1.2 ps at ss against 250.5 ps in a ``signoff run --only spec`` of
       the fault's layout outside CI. A schematic probe with the first element
       bypassed gave 60 ps (tt) and 100 ps (ss), also below the bound
       (``doc/coldrv.md``)
   * - L4
     - every single-node strike on a DICE latch reaches the ceiling, and a
       wrong-sign pulse or a pulse on the wrong net reads the same
     - high
     - pair strikes, sign per stored state, the struck node must pass VDD/2 at
       the ceiling or the run fails, floor and ceiling flagged
     - not built: ``project:bench:qcrit``
   * - L5
     - LU.d1 drawn one grid step past 6.00 um passes the kit deck (contacts
       grown in 0.21 um steps), and LU windows reach each other's ties
     - medium
     - table keeps 6.00 and 20.00 um; LU.c, LU.c1, LU.d and LU.d1 past cases
       stay as listed kit-deck misses, our ring check holds 6.00 um; LU
       windows more than 20 um apart
     - ``make ruletest`` (``hvcol/ruletest/``): one run of the kit's
       ``run_drc.py`` over 132 windows, 1.95 min on 2 cores in ``make test``
       against the 3-minute line. The 65 windows at the value are clean
       and 59 past it carry exactly their own rule.
       ``tests/test_ruletest_windows.py`` measures every window from its
       drawn rectangles against the table, also with each entry moved both
       ways. The LU windows lie more than 20 um from every other tie, which
       ``tests/test_ruletest.py`` checks on the drawn windows. The LU.c, LU.c1,
       LU.d and LU.d1 cases past the value are listed misses
       (``project:ruletest:LU.*``), and so are four cases where the deck
       adds or drops a marker (Cnt.a, Cnt.b1, M1.c, V1.c). The table is in
       ``doc/rules.md``. HR.RING (``python -m hvcol.harden``) holds ring
       contacts within 6.00 um on every built cell in ``make gds``
   * - B1
     - about 3,400 ngspice runs for tt and ss take about 95 min on 2 workers,
       against a budget that summed to the whole CI limit
     - high
     - run-count table per cell, time step from the edge rate, ``stop when``,
       warm-started searches, one point per job; budget keeps 10 min free
     - ``make characterise`` in ``make test``: HVINV_X1 and HVTIE_X1 at tt
       and ss in 6.2 s on 2 cores, and the step check against a step 4x
       finer at two points; the run-count table and the projection of all
       13 logic cells (10.65 min against the 12-min line) in
       ``doc/characterise.md``; ``tests/test_characterise.py``
   * - B2
     - adding sf and fs for the speed-select study forces Liberty, logic and
       arcs at those corners for every cell
     - medium
     - the library stays at tt and ss (the locked corners); the corner study
       is the project's own script; ff only with its own budget line
     - signoff ``lock`` passing in ``make test`` holds the two corners; not
       built: ``project:study:speed_select``, ``project:corner:ff``
   * - B3
     - fault builds re-characterise and re-route, about 110 min for three
       faults, and the EN/A swap crashes instead of being caught
     - high
     - each fault's build remakes only the patched cell's layout, and its
       ``fails`` names one item
     - the opened_ring fault rebuilds HVINV_X1 alone and names the HR.RING
       command. The late_dont_touch fault of the block reruns only the flow
       (``make -C block flow``), no characterisation, and names the
       master-count command. In the CI run of 81b31d3 on 2 cores, signoff's
       faults group caught both in 85 s, which ``make report`` prints
       beside the 5-minute line. The no_delay_element and swapped_en_a
       faults rebuild only HVCOLDRV_X4's layout (``python -m hvcol build
       HVCOLDRV_X4``) and name min_gap_tt and lvs. The no_delay_element
       fault's min_gap_ps is -0.7 ps at tt against its bound of 164.5 ps.
       In the CI run of 0dfea2d the faults group caught all four in 147 s.
       The swapped_skew fault also rebuilds only HVCOLDRV_X4's layout and
       names shoot_fall_least, which catches it (row Q4)
   * - B4
     - HVTBUF_X4 and HVTBUF_X8 as library cells add Liberty, LEF, Verilog and
       block placement to a full budget
     - medium
     - kept as library cells only while the measured budget holds, otherwise
       bench-only references with DRC, LVS and extraction
     - HVTBUF_X4 is a library cell; its characterisation took 228 ngspice
       runs and 769 s of run time in the ``make characterise`` of its first
       build (8 cores). In the CI run of 5fb0c30 on 2 cores the whole
       characterise step took 7.47 min against its 12-minute line. The time
       step now grows after the input edge, and HVTBUF_X4 costs 0.72 s a run
       instead of 2.86 s. HVCOLDRV_X4 joined as a library cell with 154 jobs
       of 5.6 s, and the whole step took 9.43 min on 2 cores
       (``doc/characterise.md``, budget). Its fault no_delay_element
       rebuilds only its layout and is judged on the order row alone:
       min_gap_ps -0.7 ps at tt against 164.5 ps. Not built:
       ``project:cell:HVTBUF_X8``
   * - B5
     - planted HR cases as GDS files break the rule against committed GDS
     - medium
     - cases are rectangle lists drawn into a temporary GDS at test time; a
       unit test fails on any tracked built file
     - ``tests/test_repo.py::test_no_built_layout_or_waveform_is_tracked``,
       passing in ``make test``. The 19 HR cases in ``tests/cases/harden/``
       are JSON rectangle lists that ``tests/test_harden.py`` draws into a
       temporary GDS, and every one ends as stated
   * - P1
     - the tap step only cuts rows, so HVTAP_X1 is never placed; the flow can
       leave HVFILL_X2 out; routed fails
     - high
     - HVTAP_X1 as end cap at every row end, one instance of each fill width
       in the netlist, tap and fill counted as at least the netlist's
     - ``make block`` places HVTAP_X1 at both ends of its five rows and keeps
       every fill width, and signoff ``routed`` passes, both in
       ``make test``.
       ``tests/test_block.py::test_each_miscount_fails_naming_its_master``
       (a fill width absent) and
       ``tests/test_block.py::test_tap_one_under_the_netlist_fails``
   * - P2
     - a POST_FLOORPLAN hook runs after repair_tie_fanout and repair_timing:
       one HVTIE_X1 becomes two, a skewed inverter becomes HVINV_X1
     - high
     - set_dont_touch in PRE_FLOORPLAN_TCL, SKIP_REPAIR_TIE_FANOUT = 1
     - signoff fault ``late_dont_touch``, passing in ``make test``: with
       dont_touch in a POST_FLOORPLAN hook and the tie repair on, the flow
       gives two HVTIE_X1 and the master-count check fails naming HVTIE_X1.
       ``tests/test_block.py::test_tie_counts_exactly_in_both_directions``
   * - P3
     - characterisation over its line passes, while its budget row still says
       "not built yet"
     - medium
     - the step report names each step over its line and the
       ``project:budget:`` row that ``signoff/pending`` must then hold; time
       never fails CI
     - ``tests/test_steps.py::test_step_over_its_line_succeeds_and_says_over``
       and ``tests/test_steps.py::test_over_lines_named_in_log_order``,
       passing in ``make test``
   * - P4
     - a bench row moved into the lock while an item is open fails signoff's
       lock check on every run until the copy is made
     - high
     - every lock change comes with an item taken first, which copies the
       lock and removes the moved rows from ``signoff/hvcol.toml`` in one
       commit
     - signoff ``lock`` passing in ``make test`` after the copy of the
       locked specification
   * - P5
     - a bench exists but the cell's layout does not, so ROW/schematic fails
       with no pending row and the run ends FAIL
     - high
     - a pending row for a locked row covers ROW and ROW/schematic until the
       cell is drawn
     - signoff ``spec`` in ``make test``: threshold_ht and threshold_lt open
       under ``hvcol:spec:threshold_ht*`` and ``hvcol:spec:threshold_lt*``
   * - case 1
     - source-lead charge is not shoot-through: on a rising output the NMOS
       gate and junction charge leave through the source lead with the wrong
       sign
     - high
     - shoot-through is the integral of each output device's channel current
       (PSP ``ids``, no charge terms) from the input edge until Z settles,
       checked against a no-overlap case; the same on the schematic
     - ``make study-cases`` on HVINV_X1: source lead -4.90 fC against
       channel +1.92 fC at tt, -3.94 fC against +1.38 fC at ss. The
       shoot-through benches integrate ``ids`` per output device. PSP gives
       ``ids`` without a direction, so the benches count an NMOS only while
       Z lies above VSS and a PMOS only while VDD lies above Z; the study's
       channel figure above takes ``ids`` as it is. Test stages driven
       apart and overlapping read 0.0000 fC and 765 fC
       (``tests/test_shoot.py``), and ``make second-checks`` holds the
       extracted HVTBUF_X4 within a factor of 1.414 of its schematic
   * - case 2
     - no row measures the skewed inverters' thresholds, so LVS, logic and
       Liberty pass one whose threshold sits on the wrong side of VDD/2
     - high
     - binding rows threshold_ht (above 0.5 VDD) and threshold_lt (below) on
       a DC sweep of both extracted cells at tt and ss, now locked
     - ``make study-cases`` on HVINV_X1: threshold 0.452 VDD at tt and
       0.468 VDD at ss. signoff ``spec`` rows threshold_ht and threshold_lt
       on ``benches/threshold.sp``, passing in ``make test``. ``signoff sim
       signoff/hvcol.toml threshold`` on the extracted cells of 1cb93f9 gave
       HVINVHT_X1 0.585 (tt) and 0.590 (ss), HVINVLT_X1 0.282 (tt) and
       0.302 (ss)
   * - D1
     - two drivers handing the bus over: driver 1 at A = 1 turns its pull-up
       off three stages after EN falls (EN_N, UP, GP), driver 2's pull-down
       turns on two stages after EN rises (DN_N, GN): a 36 ps overlap at tt
       and 51 ps at ss with the edges together
     - medium
     - a PMOS from VDD to each of GP1 to GP3, gated by EN, takes the pull-up
       off one stage after EN falls; the hand-over bench reports the signed
       gap beside its charge
     - ``benches/studies/coldrv_handover.sp`` in ``make study-coldrv``,
       the CI run of 0dfea2d, with MPE1 to MPE3 at 3.0 um as drawn: gap +138 ps at tt
       and +216 ps at ss with the edges together, and break before make
       while driver 2 is up to about 140 ps early at tt. signoff's
       ``handover`` bench on two extracted HVCOLDRV_X4 in the CI run of
       863692e gives handover_fC of
       0.0000 fC at tt and 0.0016 fC at ss against 60 fC, with gaps of
       234 ps and 372 ps from a driver at 1 (``doc/coldrv.md``)
   * - D2
     - the noise reference hides what the staggering buys: on 20 nH leads at
       tt the droop is 132 mV segmented, 167 mV with the delays bypassed and
       722 mV for HVTBUF_X4, so a cell with a dead delay line still beats the
       reference by four times
     - medium
     - the driver noise bench reports the ratio to HVTBUF_X4 and to the same
       cell with its delay elements bypassed; ``doc/coldrv.md`` states the
       gain as measured
     - signoff's ``noise_bus`` and ``noise_pad`` benches report the ratios to
       HVTBUF_X4, in the CI run of 863692e: droop 0.228 and bounce 0.361 at
       tt on 2 pF, against rows of
       0.375 (``doc/coldrv.md``). signoff's ``noise_bypass`` bench
       (``hvcol/benches/noise_bypass.py``) rewires a copy of the extracted cell so
       that every segment turns on at once: the driver's droop is 0.723 and
       its bounce 0.845 of the bypassed copy's at tt, 0.813 and 0.740 at ss,
       against rows of 1.0
   * - D3
     - the fast turn-off PMOS on GP2 and GP3 fought the pre-driver's 0.3 um
       NMOS for up to two delay elements and held the gate only 0.26 V above
       the on-level at ss
     - medium
     - GP2 and GP3 come from NAND2 gates of UP and the delayed input, GN2 and
       GN3 from NOR2 gates of DN_N and the delayed input, so the series device
       lets go before the turn-off device pulls
     - ``make study-coldrv``, the CI run of 0dfea2d: the three pull-up gates go off
       within 32 ps of each other at tt and 48 ps at ss, and the
       break-before-make gap on A falling is 109 ps at tt (82 ps before the
       change). On the extracted cell the ``order`` bench gives 205 ps at tt
       against its bound of 82.25 ps (the CI run of 0dfea2d)
   * - D4
     - the design said no node floats in the Z state, but the series nodes of
       the gating float: DN_S at -0.27 V with A = 1, UP_S pumped above VDD
       after A toggles
     - low
     - ``doc/coldrv.md`` names the series nodes that are not held, for the
       benches that start in the Z state
     - ``make study-coldrv`` prints ``dn_s_held_V``: -0.27 V at tt in
       the CI run of 0dfea2d
   * - D5
     - on EN rising with A = 1, HVCOLDRV_X4's VDD droop on 20 nH leads is
       0.644 of HVTBUF_X4's at ss against a bound of 0.375, while on A edges
       it is 0.154
     - medium
     - none in the circuit. The droop comes 80 ps after EN's input edge,
       before any segment conducts: the two HVINV_X1 that drive EN kick the
       undecoupled die rail as they switch, by 264 to 276 mV alone whatever
       EN's load, and the driver's own capacitance halves that. MPE1 to MPE3
       at 1.0 um instead of 3.0 um leave the droop at 129.3 mV against
       129.5 mV. Only capacitance between the cell's rails lowers it, and
       500 fF, about three quarters more cell width, still leaves 86.4 mV,
       0.44 of HVTBUF_X4's droop in the probe. The row stays a listed miss
     - ``make study-en-split`` (``benches/studies/coldrv_en_split.sp``,
       ``python -m hvcol.en_split``) at 3013283 on the extracted cells, at
       tt and ss with the variants at ss (``doc/coldrv.md``, where the droop
       on EN edges comes from); ``tests/test_en_split.py``. Listed miss
       ``hvcol:spec:droop_ratio_en``
   * - Q1
     - the order deck steps at 5 ps over 115 ns, and 30 mismatch samples for
       X4 and X8 with the latch's searches push CI towards 60 min
     - high
     - a cheaper sampled order deck timed once before its rows go in; every
       bench states its largest step; every make target of .ci/run has a
       step line; each issue that adds a cell projects the whole CI run
     - not built: ``project:bench:order_mismatch``, ``project:ci:step_lines``,
       ``project:ci:projection``
   * - Q2
     - a strike on Q only glitches the output, so the least single-node Qcrit
       is Q's and the rewired DICE storage passes
     - high
     - the guarded row covers the four storage nodes with G = 0; Q and G = 1
       strikes are separate figures; the guard patch keeps four labelled,
       driven nets
     - not built: ``project:bench:qcrit``
   * - Q3
     - the step check runs only on HVINV_X1, so a coarser driver step can
       move slews by 2 % unseen
     - medium
     - the step check also on every driver, at the least load with the
       fastest input at tt and the slowest at ss
     - not built: ``project:check:step_drivers``
   * - Q4
     - at the least load a bound of 1 % of C x VDD is 0.3 fC, which the good
       driver fails, and a basis chosen after seeing the figures is fitted to
       them; at the rated load the swapped-skew fault passes
     - high
     - at the least load of the Liberty grid, 10 fF, HVCOLDRV_X4 passes at
       most a tenth of HVTBUF_X4's crowbar charge at the same load, edge and
       corner; HVTBUF_X4's figure is printed and bounds nothing; the basis
       and the rows were committed in 39ffa11, before the fault ran at that
       load
     - signoff's ``shoot_least`` bench (``python3 -m hvcol.benches.shoot --least-load``)
       and rows shoot_rise_least and shoot_fall_least, passing in the
       ``make test`` run of 2402afc on this machine: shares of 0.0315 and
       0.0212 at tt, 0.0674 and 0.0246 at ss. The fault ``swapped_skew``
       fails shoot_fall_least there with 0.583 at tt and 0.860 at ss; its
       rising share of 0.097 at tt would pass. ``make second-checks`` holds
       HVTBUF_X4's extracted figures within 1.414 of its schematic on 10 fF
       as on 2 pF (1.062 and 0.855); ``tests/test_shoot.py`` takes test
       stages apart and overlapping through the least-load bench (shares
       under 0.001 and 1.0) and fails an undecided share
   * - Q5
     - the swapped-skew patch rewrites MPE1's row, and mending the EN load
       changes MPE1 to MPE3, so the patch would no longer apply
     - medium
     - the EN study came first; the patch changes only the sizes of MNG1,
       MPG1, MNH1 and MPH1, and MPE1 keeps its 3.0 um in a PMOS row of its
       own in the layout, since a row of the generator has one finger width
     - the EN study left MPE1 to MPE3 as drawn (row D5), so the patch applies
       to the cell as it stands; it was run once after 39ffa11, in the
       ``make test`` run of 2402afc, and caught (row Q4)
   * - X1
     - the hand-over charge row cannot catch the fault it was written for:
       with MPE1 to MPE3 removed, two HVCOLDRV_X8 on the schematic overlap by
       17 ps at tt and ss and pass 0.075 fC on 5 pF, far under the row
     - high
     - rows handover_gap_tt and handover_gap_ss (and their X8 twins) bind the
       least signed gap at a quarter of the designed spacing, the basis of
       the break-before-make rows; the fault ``no_disable_pullup`` removes
       MPE1 to MPE3 and names the tt gap row
     - rows committed in bc0277e before the fault ran; a ``signoff sim`` of
       ``handover`` on the patched copy at 5d4aa18 read least gaps of
       57.3 ps at tt and 101.8 ps at ss against 82.25 and 125.25 ps, with
       handover_fC at 0.0017 fC (``doc/coldrv.md``); the fault is in the
       faults check of ``make test``
   * - X2
     - the column slice enables its two drivers on each bus from a signal
       and its inverse, so on the schematic HVCOLDRV_X8 lets go 192 ps (tt)
       after HVTBUF_X8 takes the bus and both conduct for 317 ps; the X4 bus
       is wired the same way
     - low
     - none in the block: the column slice is a routing vehicle that holds
       every row cell, and no check simulates it. A chip's column logic must
       give the drivers of one bus enables that hand over break before make,
       as the next row states
     - ``doc/block.md`` states it; not simulated
   * - X3
     - HVCOLDRV_X8 meets bounce_ratio_bus_x8 by 1.7 % at tt (0.3685 against
       0.375 on the extracted cells), and the schematic fails it (0.386 on
       2 pF); HVTBUF_X8 droops a third of VDD on its own leads, so the 3/8
       basis does not scale from X4 as cleanly
     - medium
     - not taken yet: the review's candidate, MPF2, MPF3, MNF2 and MNF3 at
       HVCOLDRV_X4's size and MNG1 and MPH1 at 0.3 um. Drawn in a scratch
       copy of 90bd5c1 (148 sites), it passed LVS, and ``signoff sim`` on its
       extracted cell read bounce_ratio_bus_x8 0.271 at tt and 0.165 at ss,
       droop_ratio_bus_x8 0.180 and 0.104, and bbm_gap_x8 136 ps and 234 ps
       against 89 and 135.5 ps. Its DRC failed TGO.e in signoff's array of
       placed cells, where a neighbour stood three sites away (0.42 um of
       ThickGateOx space against 0.86 um); that width needs another look
       before the candidate can be drawn
     - the row holds in the ``signoff sim`` of ``noise_bus_x8`` at 52abebd
       (``doc/coldrv.md``); the thin margin stands as an open point
   * - X4
     - the benches are written for HVCOLDRV_X4: ``noise_bypass`` fails on the
       extracted HVCOLDRV_X8 (four devices per later segment gate), and the
       loads, references and spacing are fixed to X4
     - medium
     - one code path for both drivers: designed spacing per cell and corner
       in ``hvcol/benches/order.py``, rated load and reference per cell in
       ``hvcol/benches/shoot.py``, the noise post script's ``--driver``, and a bypass
       check that counts fingers of each kind
     - every X8 bench and row in ``signoff/hvcol.toml``, each holding at tt and
       ss in ``signoff sim`` at 52abebd; the X4 benches print the same 428
       figures before and after; ``tests/test_order.py``,
       ``tests/test_shoot.py`` and ``tests/test_noise.py``
   * - X5
     - the hand-over window is not stated: two HVCOLDRV_X8 overlap once the
       taking driver's EN comes 200 ps early, and HVTBUF_X8 taking a bus from
       HVCOLDRV_X8 overlaps even with the EN edges together (-92 ps at tt on
       the schematic)
     - medium
     - ``doc/coldrv.md`` states the EN skew each pair allows, and that a plain
       buffer must not take a bus from a segmented driver with the edges
       together
     - the hand-over study of ``make study-coldrv`` for each driver; mixed
       pairs are the review's schematic figures, not a bench
   * - X6
     - the X8 figures in ``doc/coldrv.md`` came from the schematic before the
       series pairs were split into two stacks
     - low
     - the design study ran again on the committed schematic
     - ``make study-coldrv`` at 5d4aa18, whose figures the doc now gives
   * - X7
     - the break-before-make bound is a quarter of the delay elements'
       spacing, which grew from X4 to X8 while break-before-make shrank: on
       the X8 schematic the margin on A falling is 3 ps at tt
     - low
     - none: the rows judge the extracted cell, which reads 163 ps at tt and
       262 ps at ss against 89 and 135.5 ps
     - ``signoff sim`` of ``order_x8`` at 52abebd (``doc/coldrv.md``)
   * - K1
     - the A-edge noise benches hold EN with an ideal source on the pin. On
       the column, logic on the cell's own rails holds it. With EN held by
       two HVINV_X1 on the die rails, HVCOLDRV_X8's VSS bounce on 5 pF rises
       from 277 to 332 mV at tt, and its bounce ratio from 0.369 to 0.438
       against the 0.375 of bounce_ratio_bus_x8. HVCOLDRV_X4's falls from
       0.361 to 0.349. On A falling, the ideal source carries up to 0.35 mA
       into and out of HVCOLDRV_X8's EN pin.
     - high
     - none yet: the benches ``noise_logic`` and ``noise_logic_x8`` hold EN
       as the column logic does, with rows on the bases of the ``noise_bus``
       rows. bounce_ratio_logic_x8 is a listed miss; its cause in the circuit
       is not probed yet, and its mend goes into the circuit, never into the
       bench
     - ``signoff sim`` of ``noise_logic`` and ``noise_logic_x8`` on the cells
       of 773cc9e (``doc/coldrv.md``); ``hvcol:spec:bounce_ratio_logic_x8``
       in ``signoff/pending``
   * - E1
     - ``noise_en`` read droop and bounce over its whole run, whose A edges
       move HVTBUF_X4's rails most; bounce_ratio_en passed at ss
     - high
     - each rail figure over its own EN event
     - ``tests/test_noise.py``; listed miss ``hvcol:spec:bounce_ratio_en``

   * - H1
     - a single strike on a net that reaches two storage nodes of one value
       flips the latch with G = 0: R at 78.5 fC (tt) and 63.1 fC (ss) clears
       a stored 1, GE_N at 125 and 100 fC, GE_S at 125 and 106 fC and GE at
       161 and 130 fC write the other value. The storage row strikes X1 to X4
       only, so it reads the ceiling
     - high
     - none yet in the circuit: each node is to get its own write enable and
       X1 and X3 their own clear inverters. The bench strikes the control
       nets, which carry labels in the top cell, and the row qcrit_control
       asks for the ceiling like the storage row; it is a listed miss
     - ``hvcol/benches/qcrit.py`` in signoff's spec check;
       ``hvcol:spec:qcrit_control`` in ``signoff/pending``
   * - H2
     - neighbouring nodes of opposite values flip the latch at less charge
       than the same-state pairs: X4 and X1 at 69.6 fC (tt) and 54.9 fC (ss),
       X3 and X4 at 70.8 and 56.2 fC. The layout puts X1 and X2, and X3 and
       X4, about 4.6 to 4.8 um apart, while the same-state pairs stand 19.6
       um apart
     - high
     - the bench strikes the four opposite pairs as well, and prints their
       figure beside the same-state one; the island order is to put logic
       between every two node islands when the circuit is mended
     - ``hvcol/benches/qcrit.py``; ``project:hitlat:opposite_pairs`` in
       ``signoff/pending``
   * - H3
     - Q comes from X2 alone, so a storage strike that leaves the state
       whole still pulses Q past VDD/2: X2 from 60.5 fC (tt) and 48 fC (ss),
       for 283 to 544 ps, a false hit for an edge-triggered reader
     - medium
     - the bench prints the least such charge; a C-element of X2 and X4 for
       Q is the mend, not made yet
     - ``hvcol/benches/qcrit.py``; ``project:hitlat:q_glitch`` in
       ``signoff/pending``
   * - H4
     - strikes in the few hundred ps after G falls, while GE is still
       closing, flip the latch at 323 to 432 fC (ss), and the bench struck
       450 ps after G began to fall
     - medium
     - the G = 0 strikes come at least 1 ns after G has fallen; the closing
       window as its own figure is not built
     - ``tests/test_qcrit.py``; ``project:hitlat:closing_window`` in
       ``signoff/pending``
   * - H5
     - the latch's constraints need criteria and arcs of their own: rise and
       fall tables for setup and hold, verdicts on all four storage nodes and
       Q, and the RN release into an open latch
     - medium
     - the characteriser judges Q and X1 to X4 within 10 % of VDD at the end
       of each trial, writes rise and fall constraint tables, and adds the RN
       release arc
     - ``tests/test_characterise_latch.py``; signoff's liberty and arcs
       checks on HVHITLAT_X1
   * - H6
     - the plan's islands mixed finger widths in one row, and single gate
       contacts cannot meet HR.CNT
     - low
     - the layout splits devices into 1.0 and 2.0 um fingers and gives
       every storage gate a pad of two contacts
     - HR.CNT in ``make gds``; signoff's lvs check
   * - H7
     - the 10 um argument rested on no source
     - low
     - ``doc/hitlat.md`` keeps 10 um as an aim without the claim
     - none
   * - H8
     - the doc said both neighbours of a struck node move part way; one
       floats. GE_S floats with G = 0
     - low
     - ``doc/hitlat.md`` corrected; GE_S is struck as a control net (H1)
     - none
   * - H9
     - struck nodes swing to -5.5 V and +8.3 V at 500 fC, so the VDD/2
       excursion check says little near the ceiling
     - low
     - the bench prints each struck node's peak excursion beside its figure
     - ``hvcol/benches/qcrit.py``
   * - H10
     - the critical-charge searches were undercounted in the CI budget
     - low
     - the budget of ``doc/characterise.md`` takes the bench's measured
       seconds of the CI run
     - the step table of the CI run
