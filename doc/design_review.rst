.. ----------------------------------------------------------------------
.. design_review.rst  Review findings, their fixes and their coverage
.. ----------------------------------------------------------------------

=============================
Review table of dapsize
=============================

1. Scope
========

This table holds every finding of *Design review of the dapsize plan* (its
first round, DR-1 to DR-12, and its second round, TR-1 to TR-5), the five
cases of the second review of the plan, the four findings of the review
of the drawn core and the lock judgement (RR-1 to RR-4), and the findings
on the kit's MOS model (RP-11 and DM-1 to DM-5). Findings RP-1 to RP-10 of
the review after the benches and the RF-path repair enter the table with
the steps that cover them. Until then RP-4, RP-5 and RP-9 stand in the open
item ``scope:proof:corners``, and RP-1, RP-2, RP-6 to RP-8 and RP-10 in
``ilfd:spec:startup_swing``. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it.
A finding that is not covered yet stands in the open items
(``signoff/pending``) under the row named here. Steps are those of the order
of work in *dapsize — design plan*, Section 11.

The severities are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Severity
     - Meaning
   * - high
     - A row of the specification would read as met on a failing design, or
       as failed on a passing one, or a correct layout would fail a check.
   * - medium
     - A bench or check cannot finish within its budget, or reports nothing
       where it should report a failing figure.
   * - low
     - The effect is below the resolution of the rows, or the finding
       concerns the order of work only.

2. First round (DR-1 to DR-12)
==============================

The first round read the whole plan for ordinary operation, for limits and
mode changes, and for budgets. Its findings and their state are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR-1
     - The tuned lock range is judged from three VTUNE points. The reference
       design's 150 MHz bands about 0.95 GHz apart read as a 0.15 GHz span
       although the circuit covers the band.
     - high
     - The free bench measures f0 against VTUNE in one slow ramp. The lock
       bench proves contiguity with one tracking run and takes its edges at
       VTUNE 0 and 1.2 V.
     - Not built yet. The lock bench comes with step 7, row
       ``ilfd:spec:lock_range_tuned``.
   * - DR-2
     - Injecting benches start at the predictor's 4 f0. A 1 % miss in f0 is
       450 MHz at the input, beyond half of any band, so the run never locks.
     - high
     - Every injecting deck measures its own f0 in a free-running preamble
       and injects at 4 times that f0.
     - In part. The predictor's f0 of the first sizing is 0.6 to 1.0 % below
       the transient (run F) at tt, VTUNE 0 and 0.6 V
       (``test_free_running_against_run_f``), while its lock range there is
       40 to 54 MHz at the input (*Predictor*, Section 4), so 4 times its f0
       lies outside the lock range and no bench may start from it. The
       transient run ``lock_fit`` measures its own f0 first. The quad bench
       measures f0 in a 15 ns free-running preamble of the same deck,
       corner and Monte Carlo sample and injects at 4 times it. The
       measurement reads the preamble's record again and stops where the
       deck's f0 differs by more than 2e-4
       (``test_quad_preamble_that_disagrees_with_the_deck_fails``, *Free and
       quad benches*, Section 3.1). The lock bench comes with step 7.
   * - DR-3
     - A dead or unlocked circuit reads as locked and in quadrature. A dead
       oscillator printed 10.3 GHz, 0.4 deg and 0.02 dB.
     - high
     - Proof of lock gates every lock and quad figure (cycle count per
       window, bounded phase to input/4, swing of at least 0.3 V). An
       unproven lock prints a failing value and exits 0.
     - In part. The quad bench proves lock in six windows of 32 output
       cycles (32 I cycles each, I and Q at 0.3 V or more, the designed
       sequence within 45 deg, the phase to input/4 within a 5 deg spread)
       and prints 180 deg and 99 dB where lock is not proven (*Free and quad
       benches*, Section 3.2). A record that dies halfway, slips an output
       or an input cycle, runs in the other sequence, beats, or is noise
       fails the proof (``tests/test_measure.py``), and both decks with
       IBIAS off print a swing under 1 mV, no f0, 180 deg and 99 dB
       (``test_quad_bench_on_a_dead_core_prints_failing_figures``). A copy
       of the quad deck with IBIAS 120 uA, injected 25 MHz above 4 f0,
       proves lock (``test_quad_bench_proves_a_real_lock``). The lock bench
       comes with step 7 and stands in rows ``ilfd:spec:phase_error``,
       ``ilfd:spec:iq_imbalance``, ``ilfd:spec:lock_low_edge`` and
       ``ilfd:spec:lock_high_edge``.
   * - DR-4
     - Lock edges from slow ramps are 57 % too far out at 1 MHz/ns, and a
       ramp accurate to 10 % takes 82 min per corner.
     - high
     - Edges come from static runs at fixed frequency, searched by bisection.
       They are compared once with a slow slip test outside CI.
     - Not built yet. The lock bench comes with step 7, rows
       ``ilfd:spec:lock_low_edge`` and ``ilfd:spec:lock_high_edge``.
   * - DR-5
     - A two-terminal spiral model fails the kit's LVS on a correct layout,
       and an extraction without the spiral metal fails every post-layout
       row.
     - high
     - The spiral model has the kit's terminals (p, m, sub for
       ``inductor2``). The extracted netlist keeps Magic's spiral capacitance
       and uses the model with ``cox=0``.
     - In part. ``models/spiral.lib`` has ``inductor2`` (p, m, sub) and
       ``inductor3`` (la, lc, lb, sub) with ``cox``, and the test
       ``test_ilfd_core_holds_only_kit_devices`` holds the schematic on the
       kit's terminals. The cell ``tank_spiral`` passes LVS under the kit's
       KLayout deck, and its own extraction (``make extract``) holds the
       spiral as the model with ``cox=0`` and Magic's 29.95 fF of spiral
       metal at its leads; ``signoff run --only pex`` accepts it. The
       model's oxide C is 26.48 fF, 11.6 % below Magic's
       (``test_model_oxide_capacitance_agrees_with_magic``). The
       extraction of the whole divider comes with step 9, row
       ``scope:layout:extraction``.
   * - DR-6
     - No target builds the extraction, so a fresh clone fails every row. A
       fault built by ``make`` re-sizes and the fault vanishes.
     - high
     - ``make test`` depends on the netlists and the GDS, never on sizing.
       Rendered netlists are held equal to their sources by ``[[rebuilt]]``.
       Each fault builds with ``make netlist gds extract``.
     - In part. ``make test`` renders into ``build/netlist/`` and signoff's
       ``[[rebuilt]]`` entries hold the committed netlists equal to it
       (every ``signoff run``). ``make extract`` builds the own extraction
       of ``tank_spiral``, and ``make test`` depends on it. The fault
       builds come with step 10.
   * - DR-7
     - With M9 shrunk no zero crossing exists, the free bench's frequency
       measure fails and the run is void instead of failing.
     - medium
     - The swing is the peak over a fixed late window, independent of f0.
       A dead core prints a swing near 0 and exits 0.
     - The free bench takes the swing as the half peak-to-peak over the
       late window of each start and counts a zero crossing only past
       10 mV, and a deck with IBIAS off prints a swing under 1 mV and no f0
       (``test_free_bench_on_a_dead_core_prints_no_swing``, *Free and quad
       benches*, Section 2.3). The planted fault ``tail_shrunk`` comes with
       step 10.
   * - DR-8
     - A 0.3 % coupling between one I and one Q spiral gives 4.2 deg of
       phase error, and the extracted netlist has no coupling at all.
     - high
     - The floorplan cancels the I-Q coupling by symmetry. The mutual
       inductance of every spiral pair is written as K elements into the
       extracted netlist.
     - In part. In the core's own wiring the differential I-Q capacitance
       is 0.850 fF (``signoff extract signoff/ilfd.toml qvco_core``, then
       ``python -m dapsize.layout.iq_coupling
       build/extracted/qvco_core.spice``, at commit b7d7264). Eight
       extractions of the same drawing give 0.850 fF each, although their
       netlists are not identical. The test
       ``test_unequal_couplings_keep_their_side_and_sign`` holds the figures
       against a hand netlist.
       The Neumann sum of ``dapsize/coupling.py`` agrees with Maxwell's
       closed form for coaxial loops within 1 %. On the 2 x 2 grid of
       first-cut spirals with I+ and I- on one diagonal the differential I-Q
       coupling is -0.0051 % against 0.50 % for one adjacent pair, and side
       by side it is 0.68 % (``tests/test_coupling.py``, and ``python -m
       dapsize.coupling quad inductor2 4 2.1 45 2`` with and without
       ``--arrangement side``). The phase-error budget of the predictor
       carries the tank coupling as -k Q / m from the coupled-tank steady
       state, -1.1 deg for k = 0.1 % at Q 10 and m 0.5, and a neutralising
       capacitor of k C_node between same-sign outputs brings it under
       0.1 deg (``test_k_of_a_tenth_of_a_percent_at_q_10_and_m_half``,
       ``test_neutralising_capacitor_of_the_right_size_and_of_the_wrong_sign``,
       ``test_tank_coupling_and_its_neutralisation``; ``dapsize predict
       --k-iq``). The floorplan comes with step 5 and the K elements with
       the extraction of step 9, rows ``scope:layout:spirals_symmetry`` and
       ``scope:layout:extraction``.
   * - DR-9
     - The kit's corners leave the spiral metal typical. A core at 0.33 V
       swing at ss would give 0.25 to 0.29 V with real metal loss.
     - high
     - The locked corners set ``spiral_rsh`` and ``spiral_cscale``, and the
       model reads them.
     - In part. ``models/spiral.lib`` has no default for either parameter,
       so a deck without them stops (run N of *First hand sizing*, and
       ``test_deck_without_a_corner_parameter_fails``). Its series R at
       11.25 GHz is 3.24, 3.88 and 4.49 ohm at ff, tt and ss, and R and
       oxide C rise from ff to tt to ss with the corners read in either
       order (``test_ss_has_more_loss_and_ff_less``). The own extraction
       keeps Magic's spiral capacitance typical at every corner, because
       signoff reads no expression as a capacitor value (row
       ``scope:layout:extraction_corners``).
   * - DR-10
     - The plan's benches added to about 51 us of extracted transient, hours
       on 2 cores.
     - medium
     - The bench budget is counted in extracted ns from a measured cost per
       ns. The own extraction merges fingers.
     - Measured by ``make budget`` (*Simulation budget*, runs A to C). The
       own extraction comes with step 9, row ``scope:layout:extraction``.
   * - DR-11
     - One periodogram bin scatters about 5.6 dB, so the phase-noise row
       needs 10 h of extracted transient.
     - medium
     - The input-to-output phase transfer is taken from one record of about
       2 us.
     - Not built yet. The pn bench comes with step 10, named in row
       ``scope:proof:monte_carlo``. Signoff prints the stretch row
       ``phase_noise`` as not measured in every run.
   * - DR-12
     - The first step bundled the skeleton, sizing, layout and CI, too much
       for one step.
     - low
     - The order of work is split into steps of about three hours each.
     - The plan's Section 11. The first step landed as one change.

The first round also asked for crossed corners (transistors against
passives). Aligned corners are the extremes for the direction of most rows
but not of every row, so the shortest bench of each block is run once at
the crossings that the specification's ranges allow before the corners count
as closed. This is not built yet and stands in row ``scope:proof:crossings``
(step 6).

3. Second review of the plan (cases 1 to 5)
===========================================

The second review read the plan and the specification for five cases. Each
was run where a short schematic run of one block could show it. The decks
are under ``benches/review/`` and run on the first hand sizing from
``build/review/run`` (the kit's ``.spiceinit``, PDK=ihp-sg13g2) as
``ngspice -b ../../../benches/review/DECK.spice``. The cases and their state
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - SR-1
     - Lead and route inductance is missing from the extracted netlist, so
       every post-layout band figure runs high.
     - high
     - The own extraction carries the self and mutual inductance of the
       spiral leads, output routes, VDD returns and the RFIN to node A line.
     - Run ``route_l_tt`` at commit 031a4ed. 31 pH of route moves f0 at
       tt, VTUNE 0.6 V from 11.862 to 11.451 GHz, -3.47 %. The deck's
       formula for the node's L held against a fixed node C,
       sqrt(398.8 / 429.7) - 1, gives -3.66 %. Before commit 031a4ed the
       deck printed the rise of the period, +3.80 %, as a fall of f0. The
       run's smaller shift is that of the spiral's oxide C at its m pin
       (7.0 fF in effect of 451 fF at the node), which stays on the
       spiral's side of the route. The case holds. The rule stands in row
       ``scope:layout:extraction`` (step 9).
   * - SR-2
     - A second quadrature mode can ship, because a free run from one start
       cannot tell which sequence is stable.
     - high
     - The free bench starts from each quadrature sequence at full amplitude
       at each corner and both VTUNE ends, and prints swing 0 unless both
       settle to the designed one. The predictor gives the small-signal
       margin of both modes at every corner and VTUNE, so that the mode is
       a sizing constraint.
     - The predicted margins of the other (Q-leading) mode agree with run A
       within 10 % at tt and ff at VTUNE 0, 0.6 and 1.2 V
       (``test_other_mode_against_run_a``). Runs ``quad_start_tt`` and
       ``quad_start_ff`` at commit b7d7264 (phased kicks of 72 fC, 60 ns)
       give the phase of Q against I at fixed times. From the Q-leading
       start the core returns to within 2 deg of the designed Q-lagging
       sequence between 5 and 10 ns at tt, VTUNE 0 (243.9 and 270.0 deg),
       and between 10 and 20 ns at tt, VTUNE 1.2 V (257.6 and 271.6 deg)
       and at ff, VTUNE 0 (253.7 and 269.5 deg). At ff, VTUNE 1.2 V neither
       start reaches quadrature, and over 50 to 60 ns the phase reads
       225.6 deg from the designed start and 331.4 deg from the other. The
       free bench's late window, 25 to 30 ns, therefore begins at least
       5 ns after the slowest return. The free bench runs both starts at
       each corner and both VTUNE ends in every ``signoff run`` and prints
       swing 0 unless all four settle to the designed sequence, steady to
       2 deg and 2 % over the late window (*Free and quad benches*,
       Sections 2.3 and 4). On the first hand sizing it prints 0 at ff,
       where neither start at VTUNE 1.2 V settles, in row
       ``ilfd:spec:startup_swing/schematic``. A start that stays in the
       other sequence prints swing 0
       (``test_free_swing_is_zero_unless_both_starts_settle``).
   * - SR-3
     - Lock edges are extrapolated from Adler's relation instead of being
       proven.
     - high
     - An edge is the outermost frequency whose static run is proven locked,
       and that run counts in the phase error and imbalance.
     - Not built yet. The rule stands in the lock-edge, range, phase-error
       and imbalance rows (step 7).
   * - SR-4
     - ``cox=0`` drops the spiral's capacitance corner and substrate loss,
       so an extraction with a plain spiral capacitance misstates f0 and
       the swing.
     - high
     - The own extraction scales each spiral's capacitance by
       ``spiral_cscale`` and returns it through the model's substrate
       network.
     - Runs ``cox_plain_tt`` and ``cox_plain_ss`` at commit 031a4ed. The
       model's oxide C is 13.24 fF per end at tt and 16.29 fF at ss,
       returned through its substrate network. ``cox=0`` with the plain
       13.24 fF per end at both corners moves f0 from 10.821 to 10.759 GHz
       at tt (-0.57 %) and from 10.851 to 10.795 GHz at ss (-0.51 %), and
       the swing by +0.4 mV (+0.2 %) and +1.8 mV (+1.2 %). Before commit
       031a4ed the deck's plain C was the model's oxide C before the fringe
       term of commit 122d334, 2.935 fF per end, and the run showed that
       missing capacitance, not the case. The case is shown. A shift of
       0.57 % in f0 is 44 % of the 1.3 % margin at the high band edge
       (*First hand sizing*, Section 3.5), and at the input, about
       250 MHz, it is six times the 40 MHz fixed-VTUNE lock range at tt
       (*Predictor*, Section 4), so a band edge near its limit would read
       as met on a failing design. The extraction keeps Magic's spiral
       capacitance (DR-5), and the rule stands in row
       ``scope:layout:extraction``.
   * - SR-5
     - ``buffer_offset``, the imbalance and the phase error are signed
       figures with only a maximum, so a negative value passes.
     - medium
     - Each figure is the magnitude taken after the signed error is formed.
       A negative case just past each limit is among the tests.
     - In part. The quad bench forms the signed error against the designed
       -90 deg and takes the magnitude after. Two sines 87 deg apart give
       3 deg, the reversed sequence reads 177 to 180 deg, and -2.05 and
       +2.05 deg fail where -1.95 and +1.95 deg pass. The same holds at
       +-0.51 and +-0.49 dB for the imbalance (``tests/test_measure.py``).
       The lock rows come with step 7 and ``buffer_offset`` with Release 3.

4. Second round: the tank and floorplan change (TR-1 to TR-5)
=============================================================

The second round read the changed sections of the plan (tank choice, field
check, mode discrimination, tank coupling, input match, budgets). Its
findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - TR-1
     - No single remedy holds an ``inductor3`` pair's I-Q coupling inside
       0.5 deg. A neutralising ``cap_cmim`` leaves about 22 % of the error
       over the band and the corners.
     - high
     - Neutralisation only together with spacing, or an opposite mutual
       inductance drawn and field-solved, or a symmetric four-spiral row.
       Each is judged by the simulated phase error at ff, VTUNE 0 and at ss,
       VTUNE 1.2 V.
     - Not built yet. The tank study comes with step 5, rows
       ``scope:layout:tank``, ``ilfd:spec:phase_error_centre`` and
       ``scope:layout:spirals_symmetry``.
   * - TR-2
     - The ratio of the two quadrature modes' margins does not separate held
       from lost quadrature (first cut, run A at commit b7d7264: ratios
       1.269 and 1.273 held at tt, VTUNE 0.6 and 1.2 V, and 1.264 and 1.268
       lost at ff).
     - high
     - The constraint is the other mode's absolute margin at ff at both
       VTUNE ends (1.15 on run A at commit b7d7264, between the 1.13 held
       at tt and the 1.27 lost at ff, to be refitted). The coupling phase
       shift is a sizing variable.
     - In part. ``dapsize/startup.py`` gives the other mode's absolute
       margin at every corner and VTUNE (ff: 1.13, 1.29 and 1.33 at VTUNE 0,
       0.6 and 1.2 V, against run A's 1.11, 1.27 and 1.31), with a margin of
       0.99 failing and 1.01 passing, and a coupling lag theta as an input
       (``test_other_mode_against_run_a``,
       ``test_coupling_lag_favours_the_designed_mode``). The free bench
       shows the loss at ff and VTUNE 1.2 V, where neither start settles
       and the predicted other-mode margin is 1.33 (*Free and quad
       benches*, Section 4). The constraint has no code or test yet and
       stands in row ``scope:model:startup`` until the re-sizing of step 6
       refits it.
   * - TR-3
     - The plan's benches added to 8,580 ns, 96.5 min on 2 cores, past the
       specification's 60-minute CI limit.
     - medium
     - CI ends within 60 min, designed for 45 min on 2 cores. The CI benches
       are cut to about 4,150 extracted ns, with long forms outside CI.
     - In part. ``.ci/run`` on a clean clone of commit 3a15756, with an
       empty HOME and two cores (``taskset -c 0,1``), ends in 12 min 5 s
       with the free and quad benches at three corners and 30 Monte Carlo
       samples of the quad bench, 2,310 schematic ns in a 355 s spec check
       (*Simulation budget*, Section 6). The bench costs are measured as
       each bench lands.
   * - TR-4
     - The match is chosen on a small-signal current that the channels
       cannot carry. A linear predictor overstates the lock half-width about
       2 times.
     - medium
     - The predictor caps the converted injection at a large-signal limit
       fitted on simulation. The two match forms are compared by the
       transient lock half-width at 0 dBm.
     - In part. The predictor drives node A from the match's small-signal
       voltage and takes the channels' large-signal current at 4 f0, which
       saturates as they cut off (2.59 mA for the first cut's series form at
       tt, VTUNE 0.6 V, against 3.95 mA small-signal), under a bound of
       2 I_tail (``test_match_currents_against_ngspice``,
       ``test_cap_just_past_the_limit``). The bound acts only on a
       small-signal current, as for the L-section's 7.96 mA at tt, VTUNE
       0.6 V, whose large-signal current is 4.04 mA
       (``test_cap_on_the_lsection_drive``). A quasi-static ngspice run of
       the eight devices at the series form's drive gives 2.57 mA with VDS
       and VSB held at their bias, as the model's law holds them
       (``test_channel_current_with_vds_and_vsb_held_against_ngspice``),
       and 2.90 mA with drains on VDD and bulk on VSS, 11 % above the model
       (row ``tests:miss:channel_current_body_effect``, *Predictor*,
       Section 2.5). Its lock range of the series form
       agrees with the transient run ``lock_fit`` (*Predictor*, Section 5),
       but it ranks the two forms the wrong way: the transient locks the
       L-section's stronger drive over a narrower range, as this finding
       expects (row ``tests:miss:lock_range_lsection``). The match choice
       comes with step 5, row ``scope:layout:tank``.
   * - TR-5
     - The field-check acceptance (5 % in L, 10 % in Q) is wider than the
       band margins, so an accepted model can hide a failing band edge.
     - high
     - The accepted model error is carried into the sizing as fixed margins
       (2.5 % per band edge at 5 % in L, Rp at ss by the Q error), or the
       chosen geometry is field-solved and held tighter.
     - Not built yet. The field check comes with step 5 and the margins
       with step 6, rows ``scope:model:spiral_field``,
       ``ilfd:spec:lock_low_edge`` and ``ilfd:spec:lock_high_edge``.

5. Drawn core and lock judgement (RR-1 to RR-4)
===============================================

Probes of signoff's rc extraction of the drawn core, and of the transient
lock runs of the first hand sizing, found the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RR-1
     - The drawn core reaches its devices through single via cuts, 30 to
       124 ohm from each output port to its terminals, an equivalent
       parallel loss of 63 to 82 ohm per output against the tank's 189 to
       232 ohm, and on signoff's rc extraction it does not oscillate.
     - high
     - Each output runs on a TopMetal1 bus, reached through via arrays in
       groups of four cuts, wide straps and stacks. M2 stands upside down so
       that the cross-coupled pair needs no strap across the row, and node
       A's strap runs on Metal2 to Metal4. The RF-path budget (loss at least
       10 times the tank's Rp) is measured by ``python -m dapsize.rfpath``
       on the rc extraction.
     - In part. The least ratio is 11.2 at tt (run R1 of *RF paths of the
       drawn core*, Section 4), held in every test session by
       ``test_drawn_core_meets_the_rf_path_budget``. Signoff's extraction is
       not exactly repeatable. At commit b7d7264 six extractions read
       11.245 three times and 11.753 three times (QP, VTUNE 0). On the rc
       extraction the core oscillates at 10.400 GHz with 0.114 V, but 26 %
       below the capacitance-only swing of 0.154 V, not within 10 %
       (*Simulation budget*, run D), row ``ilfd:spec:startup_swing``.
   * - RR-2
     - 0 dBm through the first sizing's series match quenches the core at
       ss, VTUNE 0 V. The free-running swing of 0.144 V falls to 4 uV at 4
       f0, and it holds at -10 dBm.
     - high
     - None in this step. The swing under the 0 dBm drive, not the
       free-running swing, must carry the lock and start-up rows, and the
       re-sizing of step 6 must hold it at every corner and VTUNE end.
     - The case is kept as ``tests/cases/lock_fit_ss_quench.json`` (run
       ``lock_fit`` over ``benches/sizing/lock_fit_ss.spice``), row
       ``tests:miss:lock_fit_quench``.
   * - RR-3
     - ``lock_fit`` calls a run locked on its frequency and phase alone. Four
       runs of the quenched core at ss passed with a swing under 10 uV.
     - high
     - A run is locked only when its last window also holds at least half
       of the free-running swing. A missing figure is an error naming the
       deck.
     - ``tests/test_lock_fit.py``: the quenched case is refused, a locked
       run at full swing is accepted, 0.499 and 0.501 of the free-running
       swing fall on either side, and a missing swing fails. The series
       form's tt edges of *Predictor*, Section 5.2, stand under the
       condition (``lock_fit.py --forms 1 --steps 10``, no run refused).
   * - RR-4
     - Extracted, the drawn core stops at ss, at tt with VTUNE 0 and on slow
       passives, and misses the band.
     - high
     - Stated in the open items; the re-sizing of step 6 must mend it.
     - Rows ``ilfd:spec:startup_swing``, ``ilfd:spec:lock_high_edge``,
       ``scope:proof:crossings``.

6. Device models (RP-11, DM-1 to DM-5)
======================================

The findings on the kit's MOS model, from the review after the benches and
the RF-path repair (RP-11) and from the reading of the plan's device-model
rules (DM-1 to DM-5), are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RP-11
     - Every figure used the kit's quasi-static MOS model, which misses what
       limits the varactor at 11 GHz. The first sizing's varactor reads Q
       1,437 to 4,638 quasi-static and 2.1 to 3.1 in the RF form, and with
       RF-form varactors the first sizing runs 12.536 GHz at VTUNE 0 and
       12.416 GHz at 1.2 V at tt, no tuning and of the wrong sign.
     - high
     - The varactor tables hold both models, both forms (direct and
       inversion) and axes in L, finger width and, in the RF form, finger
       count (*Varactor tables*). The predictor takes the worse of the two
       models at each corner and VTUNE unless the varactor is drawn as the
       kit's RF cell (*Predictor*, Section 2.7). The varactor study names
       the inversion form at L 0.13 to 0.2 um for the tank study.
     - ``tests/test_varactor.py``: one table point of each model against a
       direct AC run within 1 % (eight points, all within 0.17 %), the RF
       inversion form's Q against 1/L^2, the forms not swapped.
       ``tests/test_predict.py``: the worse pick in both orders, the
       prediction against the budget deck with RF-form varactors (12.422
       against 12.537 GHz). Runs ``free_rf_tt`` and ``free_qs_tt`` of *First
       hand sizing*, Section 11.
   * - DM-1
     - The model reads one drawn device differently as one instance with ng,
       as single fingers or as several instances. signoff's extraction
       writes every finger as its own device.
     - high
     - Rule (1) in the netlists, and a sizing key that would split a device
       (``m``) or a finger off the 5 nm grid is refused. The project's own
       simulations of signoff's extraction write each finger as its drawn
       device's share (``python -m dapsize.asdrawn``), in the budget decks
       and in ``dapsize.rfpath``. Written as drawn at pre_layout=1, wiring
       carries 84 % of the extraction's f0 fall (the plan's reading that the
       per-finger form carries most of it holds only against a netlist at
       pre_layout=0).
     - ``tests/test_drawn.py``: the rendered netlist against the devices
       read from the drawn GDS, in count, ng, w and L, and each way of
       splitting a device named. ``tests/test_asdrawn.py``: the hand
       netlists of the rewrite, and M1's 40 shares against its instance in
       one ngspice run (Cgg and drain current equal to 1e-10). Runs W and W2
       of *RF paths of the drawn core*, Section 8.3.
   * - DM-2
     - rfmode=1 is the model of the kit's RF MOS cells, and signoff's LVS
       does not compare rfmode, so a plain drawing under an rfmode=1
       schematic passes unseen.
     - high
     - The netlist writes rfmode=1 only on a varactor whose sizing names the
       kit's RF cell (``"drawn_as": "rfpmos"``). The layout generator draws
       only the plain ``pmos`` PCell and refuses such a sizing, so no drawing
       can differ from its schematic in rfmode. The core and coupling devices
       are drawn plain and simulated at rfmode=0.
     - ``tests/test_drawn.py``: rfmode=1 on the four varactors alone for an
       RF-cell sizing, none on the committed schematics, the generator's
       refusal. Drawing the RF cell itself is not built, and the tank study
       takes a plain inversion-form varactor.
   * - DM-3
     - The L 0.13 um varactor was read at another pre_layout and taken as
       clipped.
     - medium
     - Both models are tabulated at pre_layout=1, with PSP103's charge
       length at each L read from the kit's model cards and source. No
       length clips: the RF form's charge length at L 0.13 um is 34.9 nm at
       pre_layout=1 (4.9 nm at pre_layout=0, still above the 1 nm clip). A
       clipped length is refused by the lookups.
     - ``tests/test_varactor.py``: the charge length by hand (54.88 nm), a
       clipped length refused naming it, and C per um straight in the
       charge length within 0.84 % (*Varactor tables*, Section 4.2).
   * - DM-4
     - pre_layout is no wiring estimate: pre_layout=0 removes overlap and
       charge length that no wiring extractor gives.
     - high
     - Schematics stay at the kit's default pre_layout=1. Shown on M1, the
       shares of the extraction carry pre_layout=1: pre_layout=0 removes
       33.29 fF of Cgg, and Magic's extraction of the same PCell alone
       carries 1.19 fF between gate and diffusion.
     - ``tests/test_drawn.py`` (no pre_layout on the schematics), run P of
       *RF paths of the drawn core*, Section 8.2
       (``benches/review/pre_layout_m1.py``).
   * - DM-5
     - The RF form doubles the simulation time against a bench budget
       already near its limit.
     - medium
     - Measured with the varactors alone in the RF form: 1.46 times the
       quasi-static time on the budget deck (0.354 against 0.243 s per ns),
       1.37 times on the free bench. The bench budget is recounted for a
       varactor drawn as the kit's RF cell, and then does not fit the plan's
       CI benches (8,180 against 5,400 core-seconds). A plain varactor is
       simulated quasi-static (rule 3), and the tank study's choice of a
       plain inversion-form varactor keeps the present cost.
     - Run E of *Simulation budget*, Sections 7.1 and 7.2.
