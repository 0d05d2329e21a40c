Design review findings
======================

The plan of qugdi had seven reviews. The first found the ten faults below, and the architecture was
changed for each. The second, on the changed plan, found five more cases. The third, after the
first cell was drawn, found five faults in the plan as it changed then (findings 11 to 15 of the
design review of the qugdi architecture, section Third review). The fourth, after the characteriser
and the toggle bench, found five more (findings 16 to 20, section Fourth review) and named three
things it did not check. The fifth, on the lock and the area bound, found three (findings 21 to
23), the sixth, on the fast-carry mirror adder, found five (findings 24 to 28), and the seventh, on
the carry balance under routed wiring, found four (findings 29 to 32). This page gives each case in
short, its fix and what covers it in the project as it stands. The covered-by column names only a
test or a run that exists. A part that is not built yet says so there, and its row in
``signoff/pending`` carries the rule it must follow.

Sign-off figures quoted here come from ``signoff run signoff/qugdi.toml`` as ``make check`` runs
it, in ``build/signoff/qugdi/report.json``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - The GDI sum mux's output F drove the gates of the second sum mux unrestored. With the
       weak 1 of an NMOS near 0.6 V at 1.2 V, vector (1, 0, 1) gives a wrong S.
     - high
     - F is restored before it selects, and every GDI output has a restoring stage. Row
       ``plan:cell:qugdi_fa_gdi14_1``.
     - not built yet
   * - 2
     - A leaf with one inverting restorer after a core that gives Y gives the inverse of Y at
       its pin.
     - high
     - The restoring stage is an inverter, then a second inverter where the core cannot give
       the complement. Rows ``plan:cell:qugdi_gdimux2_1`` and the other leaves.
     - not built yet
   * - 3
     - The platform's power grid drops via stacks through Metal2 onto every rail. A cell net
       crossing the VDD rail on Metal2 shorts to VDD under a strap.
     - high
     - The cells cross the VDD rail on poly only, through a gap in the NWell tap, and draw no
       Metal2 over any rail (second review, case 1). The sampler block is routed under the
       platform's strapped grid.
     - ``tests/test_cell.py::test_metal2_keeps_off_the_rails``, and the sampler's DRC and LVS
       in the routed check of ``signoff run signoff/qugdi.toml`` in every ``make check``
   * - 4
     - A Metal1 trunk channel between the gate pads of the 28T adder holds one track, and the
       sum half needs at least five.
     - high
     - Trunks are Metal2 over the whole half on the 0.42 um grid, six of which take a via clear
       of the rails. Branches are vertical Metal1.
     - ``tests/test_cell.py::test_router_fits_the_28t_netlist`` and ``test_track_budget``
       (the cell builds with budgets of 5 and 6 tracks and stops one below either). The carry
       half of qugdi_fa_cmos28_1 uses 5 of its 6 tracks and the sum half 6, as ``make`` prints.
       Sign-off drc and lvs pass.
   * - 5
     - Two nets on one track either merge, which only LVS sees, or keep legal spacing, so the
       router fault could not fail DRC.
     - high
     - Two patches of the router, each with its own entry (finding 13).
     - Sign-off faults, entries ``router_shared_track`` (lvs) and ``router_track_spacing``
       (drc, open since issue 34), results under finding 13.
   * - 6
     - The carry-select cut could not be made in a plan, which holds no wiring.
     - medium
     - The patch goes on a copy of the cell generator. Row ``plan:fault:carry_select_cut``.
     - not built yet
   * - 7
     - The toggle bisection had no result at its bounds and judged cycles before the ripple
       latency.
     - medium
     - L first, both bounds simulated first (0 when the low bound fails, the bound and a
       clipped flag when the top bound passes), at most 8 bisection steps, and only the cycles
       that start after L plus one period are judged.
     - ``tests/test_toggle.py``: the bisection on pass tests whose threshold lies below the low
       bound, inside and above the top bound, and on ones that flip, with the result, the run
       count and the flag; the cycle judge on waveforms just within and just past 10 % of each
       rail, with a failing cycle just before and at L plus one period; a missing or truncated
       waveform fails. Each judged cycle must also own one rising and one falling crossing of
       half the supply, and synthetic waves at twice the rate or with a full-swing glitch fail.
   * - 8
     - The contacted gate pitch is 0.51 um, so branches on the 0.48 um grid drift off the
       contacts.
     - medium
     - Branch columns follow the terminals. Columns are spaced pair by pair: a contact and a
       gate stand 0.255 um apart where their Metal1 keeps M1.b apart in height, which gives the
       0.51 um gate pitch, and 0.41 um (a Via1 and its spacing) where it does not. The router
       prefers the tracks that a terminal's own strap or pad covers.
     - Sign-off drc, lvs and abutment on qugdi_fa_cmos28_1, now 5.28 um wide.
       ``tests/test_cell.py::test_column_spacing_guard`` (each spacing at its limit and 5 nm
       closer, both orders) and ``tests/test_router.py`` (close columns, the track preference on
       a channel with a known answer, sliding pads).
   * - 9
     - Characterisation at five corners did not fit the CI time.
     - high
     - Three corners in CI, side states screened at one point, one ngspice process a table.
       The other corners are rows ``plan:corner:slow_0p72V_125C`` and
       ``plan:corner:fast_1p32V_m40C``.
     - ``make lib`` prints the tables, runs and minutes of each characterisation, and
       ``.ci/run`` the minutes of each stage. Results under finding 12.
   * - 10
     - The toggle bench at every corner did not fit the CI time.
     - high
     - Toggle rows at typ 1.2 V and typ 0.8 V only, at most 8 bisection steps, each window L
       plus four periods.
     - The rows of ``signoff/qugdi.limits.toml`` name those two corners with the reason. Each
       bench run prints its runs and minutes, and ``.ci/run`` prints them with each stage's
       minutes. See finding 11 for the measured times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - The plan still crossed the VDD rail on a Metal2 jog and kept straps off its own blocks,
       so the cells could not be used under an ordinary strapped grid.
     - high
     - Fixed in the generator: only gates lined up in both P rows cross, on poly, and no Metal2
       lies over a rail. qugdi_fa_cmos28_1 needs no other crossing. The sampler block uses
       the platform's strapped grid.
     - ``tests/test_cell.py::test_metal2_keeps_off_the_rails``, and the sampler's DRC and LVS
       in the routed check of ``signoff run signoff/qugdi.toml`` in every ``make check``
   * - 2
     - At 0.8 V a 1 passed by an NMOS stays below a 0 passed by a PMOS, so no restorer can
       separate them, and the carry path has two such devices in series.
     - high
     - The GDI adder that the paper draws is rated for 1.08 to 1.32 V only, and a full-swing
       form holds 0.8 V. Rows ``plan:cell:qugdi_fa_gdi14_1`` and
       ``plan:cell:qugdi_fa_gdi14fs_1``.
     - The case itself: ``tests/test_benches.py::test_pass_levels`` runs
       ``benches/pass_levels.sp`` (W 0.5 um, L 0.13 um into 2 fF, typical, 25 C) and holds the
       passed 1 below the passed 0 at 0.8 V and above it by 1 ns at 1.2 V. ``make pass-levels``
       prints the levels. The GDI cells are not built yet.
   * - 3
     - The 20-device transmission-gate adder has no restorer, so S and CO leave from pass gates
       and CI ripples through 16 gates in series.
     - high
     - The muxes select complemented data, and an inverter drives S and one drives CO: 20 + 4
       devices. Row ``plan:cell:qugdi_fa_tga20_1``.
     - not built yet
   * - 4
     - Liberty holding only the slowest side state makes hold checks optimistic.
     - high
     - Each side state becomes an arc with its own 'when', and the default arc takes the
       greatest value of every state at every entry.
     - Sign-off arcs, which checks that a delay is that of the slowest side state its 'when'
       allows, at all three corners. ``tests/test_characterise.py`` holds the pick of the
       greatest state with unequal values in both orders, the 'when' of each state, and the
       committed Liberty's arcs without 'when' against every state at every entry.
   * - 5
     - The toggle bench in one propagate state measures one of two different carry paths of
       the GDI adder.
     - medium
     - The bench runs with A = 1, B = 0 and with A = 0, B = 1 and reports the lower rate and its
       state. Built for cell chains; the GDI chains wait for their cells (row
       ``plan:bench:toggle_rivals``).
     - Sign-off spec rows of qugdi_fa_cmos28_1 for each state at 1.2 V and 0.8 V.
       ``tests/test_toggle.py::test_lower_state_and_its_figures`` picks the lower state with
       unequal rates in both orders and checks that the bare figures and the state's name
       follow it.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 11
     - The toggle bench in every topology, state and supply, with block and kit chains, did not
       fit the sign-off time in CI.
     - high
     - CI runs only the spec rows of the fastest cell chain. The kit chain runs in
       ``signoff/qugdi_study.toml`` under ``make study``, whose figures are kept by corner in
       ``benches/kit_chain.toml``, a generated file that names its run. Rival and block chains
       are rows ``plan:bench:toggle_rivals`` and ``plan:bench:toggle_blocks``.
     - One state at one supply took 11 runs (one ripple run, two bounds, 8 steps), 22 a supply.
       ``.ci/run`` prints each bench run's runs and minutes. In a clean-clone run of ``.ci/run``
       at commit 02092be held to 2 cores with ``taskset``, the bench of qugdi_fa_cmos28_1 took
       7.6 minutes at 1.2 V and 7.9 at 0.8 V, the two corners side by side, sign-off took 9.7
       of its 25 minutes and the whole run 17.3 of 60. The same run on 6 cores took 3.1 and
       3.4 minutes for the bench, 4.0 for sign-off and 9.2 in all. The kit chain and the rival
       and block chains are not in that time.
   * - 12
     - Per-state Liberty tables on a 7 by 7 grid broke the characterisation time.
     - high
     - First per-state tables on a 5 by 5 grid and the arc without 'when' on 7 by 7 from the
       states slowest at one screening point. Since finding 16, every table on one 5 by 5 grid.
       One run gives the S and CO tables of a transition.
     - ``make lib`` prints its run count and minutes. For qugdi_fa_cmos28_1 at three corners it
       ran 116 tables and 2,856 runs (72 tables of 25 points, 44 of the 24 further points) in
       4.3 minutes on 2 cores, held to them with ``taskset``, against a share of 15 minutes.
       The grid of finding 16 takes fewer runs (under finding 16). The other adders are not
       built, so the whole library's time is not measured.
   * - 13
     - One router patch could not fail both drc and lvs.
     - medium
     - Two patches, each a deliberate test bug with its own entry.
       ``tests/faults/router_shared_track.patch`` ignores the spans, so trunks of different
       nets overlap and merge. ``tests/faults/router_track_spacing.patch`` leaves the Metal2
       spacing out of the widened spans, so in qugdi_fa_cmos28_1 as first resized the trunks of
       SN and CI ended 0.12 um apart on one track.
     - Sign-off faults. ``router_shared_track`` is caught by lvs. ``router_track_spacing`` was
       caught by drc on the cell as first resized. The cell resized for issue 34 routes its sum
       half on six tracks, and the patch leaves its GDS byte for byte as it was, so no check can
       catch it there. That entry is open in ``signoff/pending``, and
       ``tests/test_router.py::test_track_sharing_limit`` fails on the same patch. Both entries
       rebuild the GDS only (``make gds``), since in the full build the LEF writer stops first on
       a pin shape that holds two nets.
   * - 14
     - Two configurations shared one Liberty file per corner and one routed block.
     - medium
     - Liberty per configuration and corner, a sampler for each configuration. Rows
       ``plan:view:liberty_1v2``, ``plan:config:qugdi_1v2`` and ``plan:block:sampler_1v2``.
     - For the first configuration, ``lib/qugdi_CORNER.lib`` holds only the cells of
       ``signoff/qugdi.toml`` and has its own [[rebuilt]] pair. The second configuration and
       the samplers are not built yet.
   * - 15
     - The carry-first target and its balance rested on one propagate state at 1.2 V.
     - medium
     - Each state is balanced by its own devices, and rise and fall may differ by at most 15 %
       of the half period at the toggle rate in both states at 1.2 V and 0.8 V. The carry-first
       resizing of qugdi_fa_cmos28_1 (issue 10) found that the CO inverter alone moves the 0.8 V
       balance about three times as far as the 1.2 V one, so no size of it holds both supplies.
       Narrower bottom PMOS of the carry stage (MPC1 for A = 0, B = 1, MPC2 for A = 1, B = 0)
       with a narrower MPCO move the two supplies apart, and the plan records each candidate.
     - The toggle bench in both states at 1.2 V and 0.8 V, with the 15 % bound as spec rows
       ``balance_1p2`` and ``balance_0p8`` of ``make check`` and the per-state skew rows, now
       also at 15 %. The resized cell gives 7.0 and 6.6 % at 1.2 V and 11.2 and 12.5 % at 0.8 V
       (A = 1, B = 0 first), and both rows pass.
       ``tests/test_benches.py::test_carry_balance_of_the_extracted_cell`` bounds the
       single-bit rise against fall at 1.2 V.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 16
     - Every state on a 7 by 7 grid broke the characterisation time, and screening the states
       at one point left the arc without 'when' below a state that was slower elsewhere.
     - high
     - Every transition on one 5 by 5 grid, every timing table on it, and the arc without
       'when' the greatest of every state at every entry. The grid's points are spaced so that
       the delay at the centre of each grid square of the 28T's CI to CO arc at the typical
       corner lies within 5 % of ngspice.
     - ``make lib`` prints its tables, runs and minutes and the worst miss at the square
       centres. On the first drawing of qugdi_fa_cmos28_1 it was 3.04 %, against 5.96 % on the
       first 5 by 5 points, and on the resized cell it is 3.83 % (``make all`` of 977dc59). It ran 72 tables of 25
       points and 4 of 16 square centres, 1,864 runs, in 1.6 minutes on 2 cores held with
       ``taskset`` (2,856 runs and 2.7 minutes before, on the same cores). A probe run once on
       the first characteriser, every state on its whole 7 by 7 grid, found its arc without
       'when' below a state at 86 entries of the three corners, by 3.86 % at most (CO from CI,
       ``cell_fall``, state ``!A&B``, 0.03 ns, 0.5 fF, typical). The tests of
       ``tests/test_characterise.py`` hold the greatest state at every entry, in both orders,
       on a synthetic library and on the committed Liberty, and simulate one square centre
       again. The restoring GDI adder's first window waits for that cell.
   * - 17
     - Building every block in CI broke the blocks' time.
     - high
     - ``make`` and CI build only the samplers, and ``make blocks`` and ``make study`` the
       RCA16 blocks.
     - ``make`` builds the sampler and prints its minutes as the stage ``blocks``, which
       ``.ci/run`` shows. The RCA16 targets hang only on ``make blocks`` and ``make study``.
       In the run of ``make blocks`` made for issue 20 on 8 cores the sampler took 2.3 minutes
       and each RCA16 2.0 to 2.1. The second sampler waits for qugdi_fa_gdi14_1
       (``plan:block:sampler_1v2``).
   * - 18
     - One study configuration could not hold every RCA16, since sign-off runs logic on each at
       every corner and rca16_gdi14 does not ripple at 0.8 V.
     - medium
     - rca16_gdi14 in a study configuration of the 1.2 V-only cells, each RCA16 with its own
       ``step_ns``.
     - rca16_cmos28 and rca16_kit are blocks of ``signoff/qugdi_study.toml`` with
       ``step_ns = 12``, half again their block chains' slower 16-bit ripple at 0.8 V. In the
       run of ``make study`` made for issue 21 on 20 December 2026, sign-off's logic passed on
       both at all three corners, 115 of 115 items in 69 minutes with ``patience = 3``, since
       one logic transient of such a block takes about 56 minutes. rca16_gdi14 waits for its
       cell and for ``signoff/qugdi_1v2_study.toml`` (``plan:block:rca16_gdi14``,
       ``plan:config:qugdi_1v2_study``), and the other RCA16 blocks for their cells
       (``plan:block:rca16_*``).
   * - 19
     - The toggle bench had no result for a chain that never ripples.
     - medium
     - After one bounded run such a chain prints a rate of 0 with a flag, its delays and skew
       in the bench's ``may_fail``.
     - ``tests/test_toggle.py::test_a_chain_that_does_not_ripple_reads_0`` and
       ``test_a_chain_that_ripples_once_reads_0`` (exit 0, ``toggle_mhz = 0``, ``rippled = 0``,
       no delay, skew or energy), and ``test_a_chain_slower_than_the_first_pulse_ripples`` (a chain
       slower than the first half pulse is not taken for a stuck one).
   * - 20
     - A lock of one limits file would break the other configurations.
     - medium
     - Every configuration includes a limits file of its own name, and a lock holds all of
       them. ``signoff/qugdi_study.toml`` includes ``signoff/qugdi_study.limits.toml``.
     - The lock check of every sign-off run, which compares ``signoff/qugdi.limits.toml`` and
       ``signoff/qugdi_study.limits.toml`` with the locked copies. The other configurations
       are not written yet.

The three things that review did not check, and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - where it stands
   * - Without a ``cell_footprint`` the platform's resizer would not swap our adders.
     - Every cell's Liberty has the ``cell_footprint`` of its ``function.toml``, ``fa`` for the
       full adders. The characteriser refuses two cells of one footprint with different pins or
       functions (``tests/test_characterise.py``). No block has been resized with it yet.
   * - The LEF gave no antenna areas, so a router could not protect our inputs.
     - ``ANTENNAGATEAREA`` on every input and ``ANTENNADIFFAREA`` on every output, from the
       drawn layout by connectivity. ``tests/test_lef.py`` compares A and CO of
       qugdi_fa_cmos28_1 with a hand calculation from the plan's sizes and the rule table.
   * - How LVS of a routed block treats the decap cells that ORFS leaves out of its netlist.
     - Sign-off's routed check does not read ORFS's ``6_final.v``, which lacks them. It writes
       the block as DEF from ``6_final.odb``, whose components hold the decap and filler cells,
       and takes each kit cell's netlist, so the decaps' devices stand on both sides. On the
       sampler of issue 20 the DEF held 122 decap and 56 filler cells and ``6_final.v`` none,
       and LVS passed with 1652 devices matched. The fillers hold no device. The RCA16 blocks
       of the study are signed off from a schematic of their own, which
       ``python3 -m qugdi.schematic`` writes from the netlist of every instance that
       ``blocks/netlist.tcl`` takes from ``6_final.odb``. In the run of ``make study`` made for
       issue 21 their LVS matched 876 devices (rca16_cmos28, 214 decaps) and 924 (rca16_kit,
       206 decaps).

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 21
     - The locked toggle rows followed whatever chain the unlocked bench ran, so a faster rival
       chain would have been judged by the 28T's limits.
     - high
     - Every toggle row of ``signoff/qugdi.limits.toml`` names ``cell = "qugdi_fa_cmos28_1"``.
       Another chain in CI gets a bench of its own name, with its rows in the configuration
       file.
     - The locked file, copied into the project, and sign-off's lock and spec checks of
       ``make check``.
   * - 22
     - CI passed 60 minutes at phases 8 and 9, with two more corners in it.
     - high
     - slow_0p72V_125C and fast_1p32V_m40C never enter CI. ``make corners`` signs them off in
       ``signoff/qugdi_corners.toml``. Rows ``plan:config:qugdi_corners``,
       ``plan:corner:slow_0p72V_125C``, ``plan:corner:fast_1p32V_m40C`` and
       ``plan:flow:ci_shares``.
     - not built yet; .ci/run prints each stage's minutes
   * - 23
     - No configuration could hold qugdi_fa_gdi14_1 at 0.8 V.
     - medium
     - Its cell and block chains run in ``signoff/qugdi_1v2_study.toml``, their 0.8 V rows on
       the typical corner with ``at = {vdd = 0.8}``. Row ``plan:config:qugdi_1v2_study``.
     - not built yet

The review named two risks. The next legal width of qugdi_fa_cmos28_1, 5.76 um, is over its area
goal, which sign-off's goals check holds at 40.0 um2 in every run of ``make check``. A renewal of
the lock that moves rows into a limits file must delete them from the configuration in the same
landing. No renewal has been made.

Sixth review
------------

The five findings are all on qugdi_fa_cmos36_1, which is not built yet. Its rows in
``signoff/pending`` are ``plan:cell:qugdi_fa_cmos36_1``, ``plan:generator:fingers``,
``plan:bench:toggle_cmos36`` and ``plan:block:rca16_cmos36``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 24
     - The studied cell could not be split between the template's halves, since CO and its
       complement would each have to cross.
     - high
     - The sum stage takes CON through a pair of small inverters, so that CON alone crosses,
       on poly.
     - not built yet
   * - 25
     - The studied sizes could not be drawn, with devices wider than a row and inverters
       narrower than 0.30 um.
     - high
     - Fingers in the generator first, small inverters at 0.30 um, the count given merged and
       as drawn fingers.
     - not built yet
   * - 26
     - S depended on the load on the CO pin, which Liberty cannot show.
     - medium
     - The sum stage reads CON, an inner node.
     - not built yet
   * - 27
     - CI passed 60 minutes with the cell's characterisation and toggle bench.
     - high
     - Its chain's rows stand in the study configuration as stretch rows until its bench has a
       line in the CI budget.
     - not built yet
   * - 28
     - The table row did not describe the measured cell's CO inverter.
     - medium
     - The architecture gives the starting widths device by device.
     - not built yet

Seventh review
--------------

The four findings are on the carry balance of qugdi_fa_cmos28_1 under the wiring of a routed
block, after its block chain toggled at 0.61 of its cell chain's rate at 1.2 V and 0.51 at 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 29
     - No width that the rows allow might meet the skew rule at both supplies, since every
       recorded width moved the 0.8 V skew about three times as much as the 1.2 V skew.
     - high
     - The plan states the requirement, not the widths. A case that no drawable sizing meets
       stays in its row and in ``signoff/pending`` with its measured skew, and the rule is not
       eased.
     - The sizing runs in the cell's plan, both states, both supplies, at 0 and 2.2 fF, and the
       rows of the benches ``toggle`` and ``toggle_routed`` in every ``make check``
   * - 30
     - At 4.4 fF a carry net the workshop cell passed 15 % at 1.2 V.
     - high
     - The rule binds with ideal wires and at 2.2 fF, the routed block's mean. The chain at
       4.4 fF is a study figure.
     - The rows of ``toggle_routed`` in ``make check``, and the stretch rows ``cmos28_wire4p4_*``
       of ``signoff/qugdi_study.toml``
   * - 31
     - The CI budget did not hold a second toggle bench.
     - high
     - The budget carries the second bench. When a phase's CI passes 50 minutes on 2 cores, the
       ideal-wire bench of the 28T leaves CI first and the routed bench stays.
     - The stage and bench minutes that ``.ci/run`` prints in every run. Held to 2 cores for
       issue 34, CI took 25.4 minutes, sign-off 11.3 and each of the four bench runs 4.5 to 5.1
   * - 32
     - The 4.4 fF point bound nothing, the rivals had no 2.2 fF chain, and the sentence on
       named cells pointed at the study rows.
     - medium
     - The rivals' chains run at 0, 2.2 and 4.4 fF in the study configurations and the 28T's at
       4.4 fF. Each CI row names its cell.
     - The 28T's rows at 4.4 fF in ``signoff/qugdi_study.toml``. Every row of ``toggle_routed``
       names qugdi_fa_cmos28_1. The rivals' chains are row ``plan:bench:toggle_rivals``, not
       built yet
