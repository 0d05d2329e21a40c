Design review findings
======================

The plan of qugdi had two reviews. The first found the ten faults below, and the architecture was
changed for each. The second, on the changed plan, found five more cases. This page gives each
case in short, its fix and what covers it in the project as it stands. A part that is not built
yet has a row in ``signoff/pending`` that carries the rule it must follow.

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
     - F is restored before it selects, and every GDI output has a restoring stage.
     - Not built. ``plan:cell:qugdi_fa_gdi14_1`` in ``signoff/pending``.
   * - 2
     - A leaf with one inverting restorer after a core that gives Y gives the inverse of Y at
       its pin.
     - high
     - The restoring stage is an inverter, then a second inverter where the core cannot give
       the complement.
     - Not built. Rows ``plan:cell:qugdi_gdimux2_1`` and the other leaves.
   * - 3
     - The platform's power grid drops via stacks through Metal2 onto every rail. A cell net
       crossing the VDD rail on Metal2 shorts to VDD under a strap.
     - high
     - The cells cross the VDD rail on poly only, through a gap in the NWell tap, and draw no
       Metal2 over any rail (second review, case 1).
     - ``tests/test_cell.py::test_metal2_keeps_off_the_rails``. The strapped block is not built
       (``plan:block:sampler``).
   * - 4
     - A Metal1 trunk channel between the gate pads of the 28T adder holds one track, and the
       sum half needs at least five.
     - high
     - Trunks are Metal2 over the whole half on the 0.42 um grid, six of which take a via clear
       of the rails. Branches are vertical Metal1.
     - ``tests/test_cell.py::test_router_fits_the_28t_netlist``. Each half of qugdi_fa_cmos28_1
       uses 5 of its 6 tracks. Sign-off drc and lvs pass.
   * - 5
     - Two nets on one track either merge, which only LVS sees, or keep legal spacing, so the
       router fault could not fail DRC.
     - high
     - The fault has two entries, one for lvs and one for drc, and the entry that is not caught
       stays listed.
     - Sign-off faults. The lvs entry is caught (ports A, B, CI, CO and S shorted). The drc
       entry is not: the trunks overlap and merge, and the deck passes the merged shape. Row
       ``qugdi:faults:router_shared_track_drc``. Both entries rebuild the GDS only
       (``make gds``), since in the full build the LEF writer stops first on a pin shape that
       holds two nets.
   * - 6
     - The carry-select cut could not be made in a plan, which holds no wiring.
     - medium
     - The patch goes on a copy of the cell generator.
     - Not built. Row ``plan:fault:carry_select_cut``.
   * - 7
     - The toggle bisection had no result at its bounds and judged cycles before the ripple
       latency.
     - medium
     - Latency first, both bounds simulated first, cycles judged after latency plus a period.
     - Not built. Row ``plan:bench:toggle``.
   * - 8
     - The contacted gate pitch is 0.51 um, so branches on the 0.48 um grid drift off the
       contacts.
     - medium
     - Branch columns follow the terminals. The template puts columns 0.41 um apart (a Via1 and
       its spacing), so any branch may pass its neighbours, and a gate takes 0.82 um.
     - Sign-off drc. ``tests/test_cell.py::test_drawn_value_meets_rule``.
   * - 9
     - Characterisation at five corners did not fit the CI time.
     - high
     - Three corners in CI, side states screened at one point, one ngspice process a table.
     - Not built. Row ``plan:view:liberty``.
   * - 10
     - The toggle bench at every corner did not fit the CI time.
     - high
     - Toggle rows at typ 1.2 V and typ 0.8 V only, at most 8 bisection steps.
     - Not built. Row ``plan:bench:toggle``.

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
       lies over a rail. qugdi_fa_cmos28_1 needs no other crossing. The sampler block must use
       the kit's strapped grid.
     - ``tests/test_cell.py::test_metal2_keeps_off_the_rails``. Row ``plan:block:sampler``.
   * - 2
     - At 0.8 V a 1 passed by an NMOS stays below a 0 passed by a PMOS, so no restorer can
       separate them, and the carry path has two such devices in series.
     - high
     - Each GDI mux device gets a parallel device of the opposite type on the complemented
       select (full-swing GDI), counted apart from the core.
     - ``make pass-levels`` (``benches/pass_levels.sp``, W 0.5 um, L 0.13 um into 2 fF, typical,
       25 C) shows the case: at 0.8 V the passed 1 is at 0.279 V after 0.1 ns and 0.391 V after
       1 ns, the passed 0 at 0.545 V and 0.419 V. The GDI cells are not built. Rows
       ``plan:cell:qugdi_fa_gdi14_1`` and the GDI leaves.
   * - 3
     - The 20-device transmission-gate adder has no restorer, so S and CO leave from pass gates
       and CI ripples through 16 gates in series.
     - high
     - The muxes select complemented data, and an inverter drives S and one drives CO: 20 + 4
       devices.
     - Not built. Row ``plan:cell:qugdi_fa_tga20_1``.
   * - 4
     - Liberty holding only the slowest side state makes hold checks optimistic.
     - high
     - Each side state becomes an arc with its own 'when', and the default arc takes the
       greatest value at each grid point.
     - Not built. Row ``plan:view:liberty``.
   * - 5
     - The toggle bench in one propagate state measures one of two different carry paths of
       the GDI adder.
     - medium
     - The bench runs with A = 1, B = 0 and with A = 0, B = 1 and reports the lower rate and its
       state.
     - Not built. Row ``plan:bench:toggle``.
