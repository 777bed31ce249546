Characterisation
================

Every table of a written library comes from ngspice runs of the kit's plain cell netlist
(``libs.ref/sky130_fd_sc_hd/spice``) with the kit's combined device models
(``libs.tech/combined``). The shipped tt_025C_1v80 Liberty is read for its header only. Its
units, thresholds, slew derate, driver waveform and voltage map are written into every library,
which carries its own operating conditions.

Cells
-----

``index_sigma/char/cells.toml`` lists each cell with its inputs and the function of each output
in Liberty syntax. The ports are checked against the kit's subcircuit, and the function against
a DC operating point of every input vector, in which each output must lie within 10% of the rail
that the function gives.

The arcs follow from the function. For each input and output, every state of the other inputs in
which the output depends on the input (the Boolean difference) is a side state, and the output's
direction for a rising input gives that state's sense. An input with a single side state gets
one timing group without ``when``. An input with several side states gets one timing group per
state, with that state as ``when`` and ``sdf_cond`` and the state's own sense, and one more group
without ``when`` whose entries are, table by table, those of the state that is slowest at that
index point, simulated there. That group is ``non_unate`` where the states differ in sense.

.. list-table:: Cells built
   :header-rows: 1

   * - cell
     - function
     - side states
     - timing groups
   * - sky130_fd_sc_hd__inv_8
     - ``Y = !A``
     - 1
     - 1
   * - sky130_fd_sc_hd__nand3_1
     - ``Y = !(A&B&C)``
     - 3
     - 3
   * - sky130_fd_sc_hd__a221oi_1
     - ``Y = !((A1&A2) | (B1&B2) | C1)``
     - 21
     - 26
   * - sky130_fd_sc_hd__mux2_4
     - ``X = (A0&!S) | (A1&S)``
     - 6
     - 9, S to X ``non_unate`` without ``when``
   * - sky130_fd_sc_hd__xnor2_1
     - ``Y = !(A^B)``
     - 4
     - 6, both inputs ``non_unate`` without ``when``
   * - sky130_fd_sc_hd__fa_2
     - ``COUT = (A&B) | (A&CIN) | (B&CIN)``, ``SUM = A^B^CIN``
     - 18
     - 24, each input to SUM ``non_unate`` without ``when``
   * - index_sigma_nand3_1_tied
     - ``Y = !A``
     - 1
     - 1

``index_sigma_nand3_1_tied`` is the ring stage whose three inputs switch together. Its netlist,
``decks/index_sigma_nand3_1_tied.sp``, places the kit's nand3_1 with A, B and C joined to one
input A. It is characterised like the kit cells, written with ``dont_use : true`` and the
nand3_1's area, and ``python -m index_sigma char`` writes its subcircuit with the kit cell's to
``build/netlists/`` for sign-off to include.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - held by sign-off to
   * - tt_025C_1v80
     - 25 C
     - the shipped tt_025C_1v80 tables
   * - tt_100C_1v80
     - 100 C
     - the shipped tt_100C_1v80 tables
   * - tt_027C_1v80
     - 27 C
     - the shipped tt_025C_1v80 tables, which sign-off matches within 2 C
   * - tt_n40C_1v80
     - -40 C
     - no shipped table (a ring corner)
   * - tt_125C_1v80
     - 125 C
     - no shipped table (a ring corner)

Every corner uses the tt model section at 1.8 V and holds all seven cells. Its library carries
its own ``operating_conditions``, ``default_operating_conditions`` and ``nom_temperature``.
``python -m index_sigma char`` hands the jobs of every corner to the worker pool together, phase
by phase, so the corners share the cores.

Model section
-------------

The model section of a corner (``tt`` for tt_025C_1v80) is cut down to the section's parameter
files, ``models_global.spice`` and the subcircuits of the devices that the cells instantiate, and
written to ``build/models/``. It loads in about 0.2 s where the whole combined library took
4 to 6 s in the runs recorded here. Before each ``char`` run, one arc point is simulated with
both, and every delay and transition must agree to 1e-6 relative.

Bench
-----

``decks/cell.sp`` holds the cell, a pulse source on every input and a capacitor on every output.
A worker loads the deck once per cell and reaches each arc and point by ``alter`` of every input
source and every load, and by ``option temp``. All of them are set at every point, so nothing of
one point carries over to the next.

The input is a straight ramp whose time between the slew thresholds, times the slew derate, is
the table index, which matches the header's ``normalized_driver_waveform``. With 20% and 80% the
full ramp is the index divided by 0.6. The input rises, rests, falls and rests again, so one
transient measures both output edges of a point.

The step is sized in two runs. A coarse run finds the output delays and transitions. The
measured run then limits the step to 1/40 of the faster output edge and rests the input for the
slower delay plus five times the slower output edge, so a cell with a long internal path
(fa_2 SUM) settles as well as an inverter. The output must lie within 1% of its rail before the
second input edge and at the end, or the rest is doubled and the run repeated. A measured run
whose faster edge has become shorter than the step allows is repeated with the smaller step. On inv_8 this keeps delays and
transitions within 0.2% of runs with a step ten times smaller, at 10 ps and 1 pF, 1.5 ns and
0.5 fF, and 100 ps and 30 fF (``tests/test_bench.py``).

.. list-table:: Measurements
   :header-rows: 1

   * - figure
     - measurement
   * - delay
     - input at ``input_threshold_pct`` to output at ``output_threshold_pct`` (50% and 50%)
   * - transition
     - output from ``slew_lower_threshold_pct`` to ``slew_upper_threshold_pct`` (20% to 80%),
       divided by ``slew_derate_from_library`` (1.0)
   * - pin capacitance
     - charge through the input source over each whole edge and its rest, divided by the supply,
       with the side inputs at the pin's first side state, the middle index transition and the
       smallest load
   * - max_capacitance
     - the load at which the slowest output transition of any arc of that output reaches
       ``default_max_transition`` (1.5 ns) at the largest input transition, found to 0.2%
   * - internal power
     - the energy that VPWR and VPB deliver over each output edge's window, less the static
       power over the window and less C V\ :sup:`2` of every output load that rises in it
   * - leakage
     - the power that every source of the deck delivers at an operating point of each input
       state, with gmin at 1e-15

A failed run, a missing crossing or a non-finite value stops the run with the deck and point in
the message. Nothing is written for it.

Power
-----

One transient gives an arc's delays, transitions and energies. The window of the first output
edge runs from the start of the input's first edge to the start of its second, and the window
of the second output edge from there to the end of the run. The static power of a window is the
supply current at its end, when the output has settled, times the supply voltage. The load's
share is C V\ :sup:`2` on the output's rising edge only, because the supplies give the load no
charge when the output falls. Energy that the input source couples into VPWR through the gate
capacitance makes the falling-edge energy negative on inverting cells (inv_8 about -17 fJ at
79 ps and 8.5 fF, against 37 fJ for the rising edge).

Each timing group of one side state gets an ``internal_power`` group with the same ``when`` and
``rise_power`` and ``fall_power`` tables, in pJ (the library's capacitance unit times its
voltage unit squared), on the timing group's index. The group without ``when`` over several
states has no power group of its own. Each input state gets a ``leakage_power`` group with its
``when``, and ``cell_leakage_power`` is the mean of the states, in nW.

``python -m index_sigma study power`` reads the written tt_025C_1v80 library and simulates its
own deck (``decks/power.sp``, through the stepped-run layer) for inv_8 and nand3_1 at the entry
(2, 2) of the A to Y tables. It integrates the supply current in its own code and holds the
rise power, the fall power and the first leakage state within 20%. A swapped rise and fall or a
factor of 2 fails it (``tests/test_studies.py``).

Grid
----

Input transitions run geometrically from 10 ps to 1.5 ns and loads geometrically from 0.5 fF to
the output's ``max_capacitance``, five points each. A table gains an index point at the midpoint
of an interval wherever a direct run at that midpoint, or at the centre of a grid cell beside it,
differs from the table's bilinear interpolation by more than 0.7 of the sign-off bound (5% or
2 ps, whichever is larger). A miss at a cell's centre adds the axis whose edges also missed, or
both axes where neither did, and the grid is checked again after each addition. The four tables
of a timing group, and its power tables, share one index. A group that would need more than 20
points on either axis is left out of the library and must stand in ``signoff/pending`` under
``arc:CELL/CORNER/GROUP``, or the run fails.

The grids of every group at tt_025C_1v80 are below. The other corners end with grids of the
same kind, from 5 by 5 up to 12 by 16 (tt_n40C_1v80), and no group at any corner was left out.

.. list-table:: Grids at tt_025C_1v80, from the ``make lib`` run of the five corners
   :header-rows: 1

   * - timing group
     - sense
     - index_1 by index_2
     - worst midpoint, share of the bound
   * - index_sigma_nand3_1_tied A_Y
     - negative_unate
     - 10 by 10
     - 0.59
   * - a221oi_1 A1_Y
     - negative_unate
     - 10 by 6
     - 0.68
   * - a221oi_1 A1_Y_A21_B10_B20_C10
     - negative_unate
     - 10 by 6
     - 0.68
   * - a221oi_1 A1_Y_A21_B10_B21_C10
     - negative_unate
     - 11 by 8
     - 0.48
   * - a221oi_1 A1_Y_A21_B11_B20_C10
     - negative_unate
     - 10 by 7
     - 0.69
   * - a221oi_1 A2_Y
     - negative_unate
     - 9 by 6
     - 0.68
   * - a221oi_1 A2_Y_A11_B10_B20_C10
     - negative_unate
     - 10 by 6
     - 0.55
   * - a221oi_1 A2_Y_A11_B10_B21_C10
     - negative_unate
     - 9 by 6
     - 0.63
   * - a221oi_1 A2_Y_A11_B11_B20_C10
     - negative_unate
     - 9 by 6
     - 0.68
   * - a221oi_1 B1_Y
     - negative_unate
     - 10 by 8
     - 0.50
   * - a221oi_1 B1_Y_A10_A20_B21_C10
     - negative_unate
     - 10 by 8
     - 0.53
   * - a221oi_1 B1_Y_A10_A21_B21_C10
     - negative_unate
     - 10 by 8
     - 0.55
   * - a221oi_1 B1_Y_A11_A20_B21_C10
     - negative_unate
     - 10 by 8
     - 0.50
   * - a221oi_1 B2_Y
     - negative_unate
     - 9 by 7
     - 0.65
   * - a221oi_1 B2_Y_A10_A20_B11_C10
     - negative_unate
     - 9 by 7
     - 0.68
   * - a221oi_1 B2_Y_A10_A21_B11_C10
     - negative_unate
     - 9 by 7
     - 0.69
   * - a221oi_1 B2_Y_A11_A20_B11_C10
     - negative_unate
     - 9 by 7
     - 0.65
   * - a221oi_1 C1_Y
     - negative_unate
     - 11 by 11
     - 0.53
   * - a221oi_1 C1_Y_A10_A20_B10_B20
     - negative_unate
     - 11 by 12
     - 0.53
   * - a221oi_1 C1_Y_A10_A20_B10_B21
     - negative_unate
     - 11 by 12
     - 0.58
   * - a221oi_1 C1_Y_A10_A20_B11_B20
     - negative_unate
     - 11 by 11
     - 0.53
   * - a221oi_1 C1_Y_A10_A21_B10_B20
     - negative_unate
     - 11 by 12
     - 0.53
   * - a221oi_1 C1_Y_A10_A21_B10_B21
     - negative_unate
     - 11 by 12
     - 0.53
   * - a221oi_1 C1_Y_A10_A21_B11_B20
     - negative_unate
     - 11 by 11
     - 0.53
   * - a221oi_1 C1_Y_A11_A20_B10_B20
     - negative_unate
     - 11 by 11
     - 0.53
   * - a221oi_1 C1_Y_A11_A20_B10_B21
     - negative_unate
     - 11 by 11
     - 0.53
   * - a221oi_1 C1_Y_A11_A20_B11_B20
     - negative_unate
     - 11 by 11
     - 0.53
   * - fa_2 A_COUT
     - positive_unate
     - 6 by 5
     - 0.62
   * - fa_2 A_COUT_B0_CIN1
     - positive_unate
     - 6 by 5
     - 0.62
   * - fa_2 A_COUT_B1_CIN0
     - positive_unate
     - 6 by 5
     - 0.62
   * - fa_2 A_SUM
     - non_unate
     - 5 by 5
     - 0.58
   * - fa_2 A_SUM_B0_CIN0
     - positive_unate
     - 6 by 5
     - 0.64
   * - fa_2 A_SUM_B0_CIN1
     - negative_unate
     - 6 by 6
     - 0.37
   * - fa_2 A_SUM_B1_CIN0
     - negative_unate
     - 6 by 6
     - 0.47
   * - fa_2 A_SUM_B1_CIN1
     - positive_unate
     - 6 by 5
     - 0.52
   * - fa_2 B_COUT
     - positive_unate
     - 7 by 5
     - 0.65
   * - fa_2 B_COUT_A0_CIN1
     - positive_unate
     - 6 by 5
     - 0.68
   * - fa_2 B_COUT_A1_CIN0
     - positive_unate
     - 7 by 5
     - 0.63
   * - fa_2 B_SUM
     - non_unate
     - 5 by 5
     - 0.63
   * - fa_2 B_SUM_A0_CIN0
     - positive_unate
     - 6 by 5
     - 0.68
   * - fa_2 B_SUM_A0_CIN1
     - negative_unate
     - 5 by 5
     - 0.69
   * - fa_2 B_SUM_A1_CIN0
     - negative_unate
     - 6 by 5
     - 0.62
   * - fa_2 B_SUM_A1_CIN1
     - positive_unate
     - 6 by 5
     - 0.57
   * - fa_2 CIN_COUT
     - positive_unate
     - 7 by 5
     - 0.67
   * - fa_2 CIN_COUT_A0_B1
     - positive_unate
     - 7 by 5
     - 0.68
   * - fa_2 CIN_COUT_A1_B0
     - positive_unate
     - 7 by 5
     - 0.67
   * - fa_2 CIN_SUM
     - non_unate
     - 6 by 5
     - 0.57
   * - fa_2 CIN_SUM_A0_B0
     - positive_unate
     - 7 by 6
     - 0.58
   * - fa_2 CIN_SUM_A0_B1
     - negative_unate
     - 5 by 5
     - 0.62
   * - fa_2 CIN_SUM_A1_B0
     - negative_unate
     - 6 by 5
     - 0.47
   * - fa_2 CIN_SUM_A1_B1
     - positive_unate
     - 6 by 5
     - 0.69
   * - inv_8 A_Y
     - negative_unate
     - 11 by 14
     - 0.61
   * - mux2_4 A0_X
     - positive_unate
     - 7 by 6
     - 0.69
   * - mux2_4 A0_X_A10_S0
     - positive_unate
     - 7 by 6
     - 0.69
   * - mux2_4 A0_X_A11_S0
     - positive_unate
     - 8 by 7
     - 0.48
   * - mux2_4 A1_X
     - positive_unate
     - 7 by 6
     - 0.69
   * - mux2_4 A1_X_A00_S1
     - positive_unate
     - 7 by 6
     - 0.69
   * - mux2_4 A1_X_A01_S1
     - positive_unate
     - 8 by 7
     - 0.48
   * - mux2_4 S_X
     - non_unate
     - 6 by 6
     - 0.55
   * - mux2_4 S_X_A00_A11
     - positive_unate
     - 7 by 6
     - 0.55
   * - mux2_4 S_X_A01_A10
     - negative_unate
     - 6 by 6
     - 0.61
   * - nand3_1 A_Y_B1_C1
     - negative_unate
     - 10 by 10
     - 0.69
   * - nand3_1 B_Y_A1_C1
     - negative_unate
     - 10 by 10
     - 0.63
   * - nand3_1 C_Y_A1_B1
     - negative_unate
     - 10 by 10
     - 0.60
   * - xnor2_1 A_Y
     - non_unate
     - 7 by 5
     - 0.66
   * - xnor2_1 A_Y_B0
     - negative_unate
     - 9 by 8
     - 0.67
   * - xnor2_1 A_Y_B1
     - positive_unate
     - 7 by 5
     - 0.69
   * - xnor2_1 B_Y
     - non_unate
     - 9 by 6
     - 0.69
   * - xnor2_1 B_Y_A0
     - negative_unate
     - 10 by 10
     - 0.63
   * - xnor2_1 B_Y_A1
     - positive_unate
     - 7 by 5
     - 0.70

Results
-------

The figures below come from the ``make lib`` run that wrote the committed libraries (8 workers,
1421 s of wall time, 180 CPU minutes for the five corners, of which the timing-group jobs took
34, 32, 38, 35 and 36 CPU minutes at tt_025C, tt_100C, tt_n40C, tt_027C and tt_125C_1v80), and
from the ``make test`` run on the same host after it. No timing group was left out at any
corner, and ``signoff run signoff/index_sigma.toml`` ended in SIGNOFF PASS with all 3152 arcs
items, 125 liberty items, 40 logic items and the five ``[[rebuilt]]`` pairs passing.

.. list-table:: Median error of delays and slews against the kit's tables (sign-off's bound 25%)
   :header-rows: 1

   * - corner
     - entries
     - median
     - furthest cell
   * - tt_025C_1v80
     - 16720
     - 14.75%
     - fa_2, 19.2%
   * - tt_027C_1v80 (against the shipped tt_025C tables)
     - 16720
     - 14.74%
     - fa_2, 19.2%
   * - tt_100C_1v80
     - 16208
     - 16.03%
     - fa_2, 20.3%

At tt_025C_1v80 the medians by cell were 7.46% (nand3_1), 8.81% (inv_8), 9.51% (xnor2_1),
11.34% (mux2_4), 17.21% (a221oi_1) and 19.16% (fa_2). The largest between-point difference that
sign-off found was 0.95 of its bound, on the fa_2 B to SUM fall delay with ``!A&!CIN`` at
tt_125C_1v80 (394.4 ps against 414.0 ps at 22.5 ps and 37.3 fF).

.. list-table:: Figures that sign-off does not re-simulate closely
   :header-rows: 1

   * - figure
     - second look
     - result
   * - max_capacitance
     - ``python -m index_sigma study max_capacitance`` runs every arc of each output again at
       the written load with the cache bypassed, at every corner
     - all 40 outputs within 0.19% of 1.5 ns, bound 1%
   * - internal power and leakage
     - ``python -m index_sigma study power``, a deck of its own
     - inv_8 at 78.7 ps and 8.52 fF -17.36 fJ and 36.69 fJ against -17.36 fJ and 36.68 fJ, at
       1.5 ns and 1128 fF -11.51 fJ and 41.40 fJ against -11.52 fJ and 41.03 fJ, nand3_1 at
       78.7 ps and 2.04 fF -0.854 fJ and 5.323 fJ against -0.854 fJ and 5.322 fJ, leakage
       1.799 pW and 0.0593 pW equal, bound 20%
   * - pin capacitance
     - the bench measures a plain 5 fF capacitor put in place of the cell
       (``tests/test_bench.py``)
     - within 1% on both edges

CI sample and budget
--------------------

``make lib`` writes every cell at every corner, and those libraries are committed. ``make test``
does not rebuild them. It rebuilds the sample of ``index_sigma/char/sample.toml`` whole into
``build/lib/sample/CORNER/`` (inv_8 and the tied nand3_1 at every corner, xnor2_1 at
tt_025C_1v80), cuts the same cells out of the committed libraries with
``python -m index_sigma subset`` into ``build/lib/committed/CORNER/``, and ``signoff run`` holds
each pair with a ``[[rebuilt]]`` entry while it judges the committed libraries of all five
corners. The subset keeps only the templates that the kept cells use, as a fresh write does.

.. list-table:: CI steps, clean clone under ``taskset -c 0,1`` (623 s in all)
   :header-rows: 1

   * - step
     - wall s
     - CPU s
   * - virtual environment and packages
     - about 30
     -
   * - pytest (513 tests)
     - 23
     - 22
   * - the sample, ``char --sample``
     - 406
     - 768
   * - ``subset --sample``
     - 0.6
     - 0.5
   * - study stepped_resistor
     - 0.4
     - 0.4
   * - study round_trip (18 shipped corners and 15 own libraries)
     - 67
     - 134
   * - study power
     - 2
     - 4
   * - study max_capacitance, five corners
     - 29
     - 46
   * - ``signoff run``, five corners and one fault
     - 64
     - 117

An earlier clean-clone run of the same steps, while other work shared the host, took 820 s.

Results are cached under ``build/cache`` by the deck text, the point, the goal functions with
their thresholds, the content of every included model file, the ngspice version and hashes of the
stepped-run layer's source and the bench's source. A failed run leaves no entry, and a study that
re-simulates a figure bypasses the cache.
