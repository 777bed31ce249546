Characterisation
================

Every table of a written library comes from ngspice runs of the kit's plain cell netlist
(``libs.ref/sky130_fd_sc_hd/spice``) with the kit's combined device models
(``libs.tech/combined``). The shipped tt_025C_1v80 Liberty is read for its header only. Its
units, thresholds, slew derate, driver waveform and voltage map are written into every library.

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
state, with that state as ``when`` and ``sdf_cond`` and with the sense of that state. It also
gets one group without ``when`` whose entries are, table by table, those of the state that is
slowest at that index point, simulated there. That group is ``non_unate`` where the states
differ in sense.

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
   * - sky130_fd_sc_hd__nand2_1
     - ``Y = !(A&B)``
     - 2
     - 2
   * - sky130_fd_sc_hd__buf_2
     - ``X = A``
     - 1
     - 1
   * - index_sigma_nand3_1_tied
     - ``Y = !A``
     - 1
     - 1

``nand2_1`` and ``buf_2`` are in the library because ABC cannot map onto a library without a
buffer and a two-input AND or NAND (see Timed paths, section Design and mapping).

``index_sigma_nand3_1_tied`` is the ring stage whose three inputs switch together. Its netlist,
``decks/index_sigma_nand3_1_tied.sp``, places the kit's nand3_1 with A, B and C joined to one
input A. It is characterised like the kit cells and written with ``dont_use : true`` and the
nand3_1's area. ``python -m index_sigma char`` writes its subcircuit, with those of the kit
cells, to ``build/netlists/`` for sign-off to include.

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

Every corner uses the tt model section at 1.8 V and holds all nine cells. The library of a
corner carries that corner's ``operating_conditions``, ``default_operating_conditions`` and
``nom_temperature``. ``python -m index_sigma char`` hands the jobs of every corner to the worker
pool together, phase by phase, so the corners share the cores.

Model section
-------------

The model section of a corner (``tt`` for tt_025C_1v80) is cut down to the section's parameter
files, ``models_global.spice`` and the subcircuits of the devices that the cells instantiate, and
written to ``build/models/``. In the runs that this manual records, the cut-down section loaded
in about 0.2 s and the whole combined library in 4 to 6 s. Before each ``char`` run, one arc
point is simulated with both, and every delay and transition must agree to 1e-6 relative.

Bench
-----

``decks/cell.sp`` holds the cell, a pulse source on every input and a capacitor on every output.
Each output carries the point's load, so the tables of fa_2 hold with SUM and COUT loaded alike.
SUM is slower when COUT carries less, and with COUT open some CIN to SUM delays miss the
specification's bound at tt_n40C_1v80 and tt_125C_1v80. A worker loads the deck once per cell
and reaches each arc and point by ``alter`` of every input source and every load, and by
``option temp``. All of them are set at every run, so nothing of one point carries over to the
next.

Each input edge of an arc point runs in a transient of its own. The transient starts from the
DC operating point of the input vector before the edge, with the side inputs held, and the
output must lie within 1% of its rail there. Every table entry is thus the edge from the DC
state of its previous input vector, which a user can reproduce with a single edge, and the LVF
samples start the same way (LVF, section Samples). A stacked cell's internal nodes remember the
edge before, so the start matters. a221oi_1's A2 to Y rise with A1 and B2 high and B1 and C1
low, at tt_n40C_1v80, 1.232 ns and 1.001 fF, is 578.4 ps delay and 167.5 ps transition from the
DC state, where the second edge of a two-edge transient gave 562.8 ps and 175.9 ps
(``tests/test_bench.py`` holds the first pair within 1%).

The input holds its level for 10 ps and then ramps straight to the other rail. The ramp's time
between the slew thresholds, times the slew derate, is the table index, which matches the
header's ``normalized_driver_waveform``. With 20% and 80% the full ramp is the index divided by
0.6. A rising edge takes the rise thresholds and a falling edge the fall thresholds, at the input
and at the output alike.

The time step and the length of the runs are sized in two rounds. A scout run of each edge takes
50 steps over its window and rests after the input ramp for the load times 20 kOhm, at least
50 ps. Its rest grows fourfold until the output has settled at its rail. The measured runs of
both edges then take one step, 1/40 of the faster full output swing that the scout runs found
(the output transition divided by 0.6). Each measured run goes on after its input ramp for the
edge's own delay plus five of its own full output swings, plus 10 ps, so a cell with a long
internal path (fa_2 SUM) settles as well as an inverter. The output must lie within 1% of its
rail at the end of each run, or the rests are doubled and the measured runs are repeated. The
measured runs are accepted when their step is no more than 1.25 times 1/40 of their own faster
full output swing. Otherwise they are repeated with the step and rests taken from their own
edges. A point whose scout run has not settled after four tries, or whose measured runs are not
accepted after four rounds, fails with the deck and point in the message. The accepted step is
stored with the point's figures as ``steps``, and the LVF samples of the point reuse it. On
inv_8 these rules keep delays and transitions within 0.2% of runs with a step ten times smaller,
at 10 ps and 1 pF, 1.5 ns and 0.5 fF, and 100 ps and 30 fF (``tests/test_bench.py``). The pin
capacitance bench keeps one transient of both input edges.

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
     - the energy that VPWR and VPB deliver from the start of the input ramp to the end of the
       edge's measured run, less the leakage of the state after the edge over that window and
       less C V\ :sup:`2` of every output load that rises in it
   * - leakage
     - the power that every source of the deck delivers at an operating point of each input
       state, with gmin at 1e-15

A failed run, a missing crossing or a non-finite value stops the run with the deck and point in
the message. Nothing is written for it.

Power
-----

The measured run of an input edge gives its output edge's delay, transition and energy. The
energy window runs from the start of the input ramp to the end of the run, by which the output
has settled within 1% of its rail. The static energy of the window is the leakage of the input
state that the edge leads to, from an operating point of that state, times the window's length.
The supply current at the window's end is not used, because it still carries the last percent
of the output's settling at high loads. The load's share is C V\ :sup:`2` on the output's rising
edge only, because the supplies give the load no charge when the output falls. Energy that the
input source couples into VPWR through the gate capacitance makes the falling-edge energy
negative on inverting cells (inv_8 about -17 fJ at 79 ps and 8.5 fF, against 37 fJ for the
rising edge).

Each timing group of one side state gets an ``internal_power`` group with the same ``when`` and
``rise_power`` and ``fall_power`` tables, in pJ (the library's capacitance unit times its
voltage unit squared), on the timing group's index. The group without ``when`` over several
states has no power group. Each input state gets a ``leakage_power`` group with its ``when``,
and ``cell_leakage_power`` is the mean of the states, in nW.

``python -m index_sigma study power`` reads the written tt_025C_1v80 library and simulates a
separate deck (``decks/power.sp``, through the stepped-run layer) for inv_8 and nand3_1 at the
entry (2, 2) of the A to Y tables. It integrates the supply current without the bench's code
and holds the rise power, the fall power and the first leakage state within 20%. A swapped rise
and fall or a factor of 2 fails it (``tests/test_studies.py``).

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

In the ``make lib`` run that wrote the committed libraries (see Results), the 73 timing groups
at tt_025C_1v80 ended with grids from 5 by 5 to 11 by 14. The other corners ended with grids
from 5 by 5 up to 12 by 16 (tt_n40C_1v80), and no group at any corner was left out.

``python -m index_sigma char`` writes a report of each corner to
``build/reports/OUT/char_CORNER.json``, where ``OUT`` is the name of the library folder
(``lib`` for ``make lib``, ``sample`` for the CI sample), so the sample never replaces the
reports of the whole library. The report holds the grid of every timing group.

.. list-table:: Report of one corner
   :header-rows: 1

   * - entry
     - contents
   * - ``arcs``
     - one entry per timing group, with its cell, label, sense, ``when``, number of side states,
       ``index_1`` in ns and ``index_2`` in pF, the index points added on each axis, the number
       of midpoints checked, the worst midpoint (its share of the bound, table, simulated and
       interpolated values, transition and load), the reason when it was left out, its number
       of ngspice runs and its CPU seconds
   * - ``max_capacitance_pf``
     - ``max_capacitance`` of each output of each cell, in pF
   * - ``capacitance_pf``
     - rise and fall capacitance of each input, in pF
   * - ``leakage_nw``
     - leakage of each input state, by its ``when``, in nW
   * - ``model_section_check``
     - the arc point of the model section check, its values with the whole library and with the
       cut-down section, and both run times
   * - ``misses``
     - the timing groups left out, each with its reason
   * - ``corner``, ``seconds``
     - the corner, and the wall time of the ``char`` run when the report was written

Result cache
------------

Results are cached under ``build/cache``. The key of a point is a stamp of the deck made
portable, in which the path on every ``.include``, ``.inc`` and ``.lib`` line is replaced by the
SHA-256 of the file that it names, that file being made portable first. The stamp also takes
the point's commands, the hashes of the included model files, the ngspice version, the goal
functions with their thresholds and a hash of the stepped-run layer's source
(``index_sigma/spice/``). The bench's commands carry the point and a hash of ``bench.py`` and
``decks/cell.sp``. The same deck filled in another folder or another clone therefore hits the
cache, and a changed model file, or a file that one of them includes, misses it. An included
file that cannot be read, or that includes itself, fails the run. A failed run leaves no entry,
and a study that re-simulates a figure bypasses the cache. The same stamp function
(``index_sigma/spice/stamp.py``) keys the sample store and the sample step summary (LVF, section
Samples).

Results
-------

The committed libraries were written by the ``make lib`` run that moved every nominal edge to
the DC state (Bench). Its ``char`` step ran on 7 workers in 9518 s of wall time and 62134 CPU s,
of which the nominal tables of nine cells at five corners took about 2930 s of wall time and
the LVF of the three ring cells the rest (LVF, section Results). A second ``char`` run on the
same result cache and sample store, with the characteriser split into its steps, wrote the five
libraries and ``sigma_entries.toml`` files identical to the byte. The later steps of ``make lib``
were run by hand with the Makefile's own commands.

``signoff run signoff/index_sigma.toml --only arcs,reference --seed 20261222`` was run on the
libraries before the change (commit 6d72c72) and after it. Before, its worst arcs item stood at
0.996 of the bound (a221oi_1's A1 to Y rise with A2 and B1 high at tt_125C_1v80, 165.1 ps
written against 173.7 ps from ngspice), and 28 items stood above 0.7 of it. After, the worst
stood at 0.994 and 5 items above 0.7. The A1 to Y item, written from the DC state, fell to
0.007 of the bound (173.8 ps against 173.7 ps).

The worst item after the change is the fall transition of a221oi_1's C1 to Y group without
``when`` at tt_n40C_1v80, 1.232 ns and 9.05 fF, at 0.994 where it stood at 0.995 before. The group writes 238.78 ps,
the largest of its nine states, taken from state ``A1&!A2&B1&!B2``, whose own ``when`` group
writes the same value. Sign-off gave a range of 215.1 to 227.5 ps for the group, which matches
the other eight states (213.8 to 226.9 ps written). Where sign-off simulated the state
``A1&!A2&B1&!B2`` itself, at 428.6 ps and 1.5 fF and at 160.7 ps and 3.8 fF, it agreed within
1%, so the group's value is that state's, and sign-off's range appears to leave the state out
at this point.

.. list-table:: Median error of delays and slews against the kit's tables, before and after the
   DC-state start (sign-off's bound 25%)
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - tt_027C_1v80 (against the shipped tt_025C tables)
     - tt_100C_1v80
   * - nand2_1
     - 6.61% / 6.61%
     - 6.56% / 6.56%
     - 6.54% / 6.53%
   * - nand3_1
     - 7.46% / 7.46%
     - 7.50% / 7.50%
     - 6.56% / 6.56%
   * - buf_2
     - 7.88% / 7.89%
     - 7.62% / 7.62%
     - 8.07% / 8.07%
   * - inv_8
     - 8.81% / 8.81%
     - 8.93% / 8.93%
     - 9.61% / 9.60%
   * - xnor2_1
     - 9.51% / 9.54%
     - 9.52% / 9.57%
     - 13.04% / 12.78%
   * - mux2_4
     - 11.34% / 11.22%
     - 11.21% / 11.08%
     - 11.75% / 11.67%
   * - a221oi_1
     - 17.21% / 17.10%
     - 17.31% / 17.09%
     - 18.98% / 18.84%
   * - fa_2
     - 19.16% / 18.79%
     - 19.17% / 18.91%
     - 20.30% / 20.18%
   * - all cells
     - 14.09% / 13.99% of 17980 entries
     - 14.04% / 13.94% of 17980 entries
     - 15.23% / 15.17% of 17348 entries

The medians by cell are taken from sign-off's ``models/reference.CORNER.csv`` of those two runs,
as the median of the absolute error of each cell's entries, and the figures for all cells are
sign-off's own. The tied nand3_1 has no shipped table, and tt_n40C_1v80 and tt_125C_1v80 have
no shipped corner.

.. list-table:: Figures that sign-off does not re-simulate closely
   :header-rows: 1

   * - figure
     - second look
     - result
   * - max_capacitance
     - ``python -m index_sigma study max_capacitance`` runs every arc of each output again at
       the written load with the cache bypassed, at every corner
     - all 50 outputs within 0.19% of 1.5 ns, bound 1%
   * - internal power and leakage
     - ``python -m index_sigma study power``, on a separate deck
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
``build/lib/sample/CORNER/`` and cuts the same cells out of the committed libraries with
``python -m index_sigma subset`` into ``build/lib/committed/CORNER/``. ``signoff run`` then holds
each pair with a ``[[rebuilt]]`` entry while it judges the committed libraries of all five
corners. The subset keeps only the templates that the kept cells use, as a fresh write does, and
drops the sigma tables of the cells that the sample rebuilds without them.

.. list-table:: CI sample
   :header-rows: 1

   * - cell
     - corner
     - tables
   * - inv_8
     - tt_027C_1v80
     - all, with LVF on the committed LVF index (``char --sample --lvf-index lib``)
   * - tied nand3_1
     - tt_027C_1v80
     - nominal and power. Its LVF left the sample again to keep CI within 30 minutes on 2
       cores, and the sigma grid study holds it at one entry per corner.
   * - xnor2_1
     - tt_025C_1v80
     - nominal and power. Its LVF on the index of LVF step 3 would add 254 points, or about
       1,700 CPU s at 0.034 CPU s a transient, twice the LVF of inv_8, so it stays out of the
       sample.

mux2_4 has LVF but stays out of the sample for the same reason, and the sigma grid study holds
it at one entry per corner. xnor2_1, nand3_1, nand2_1 and buf_2 have no LVF until it is
simulated again on the current bench (LVF). Signoff's arcs check re-simulates every corner's
nominal tables of the committed libraries, so one corner per sample cell still catches a corner
that the generator gets wrong.

.. list-table:: CI steps under ``taskset -c 0,1``, clean clone of 50134ef (1382 s, SIGNOFF PASS)
   :header-rows: 1

   * - step
     - wall s
     - CPU s
   * - virtual environments, packages and ``make pending``; CharLib's environment installed beside
       the sample in 45 s
     - about 60
     -
   * - the sample, ``char --sample --lvf-index lib``, with the LVF of inv_8 (9 by 10) at
       tt_027C_1v80 on its committed index
     - 452
     - 847
   * - ``subset --sample``
     - 1
     - 1
   * - study stepped_resistor
     - 1
     - 1
   * - study round_trip (18 shipped corners and 9 written libraries), while pytest (1180 tests,
       128 s wall) ran beside it
     - 144
     - 227 and 105
   * - study power
     - 4
     - 7
   * - study max_capacitance, five corners
     - 45
     - 76
   * - study timed_path, five corners
     - 187
     - 339
   * - study sdf, five corners
     - 5
     - 5
   * - study sigma_grid, inv_8 at tt_027C_1v80 entry by entry and 14 other cells and corners at
       their largest entry
     - 119
     - 219
   * - study sigma_off_grid, inv_8 at tt_027C_1v80
     - 20
     - 37
   * - study sample_step_current
     - 2
     - 2
   * - study sigma_deck
     - 12
     - 23
   * - study sigma_path, one path timed and xnor2_1's two reported as not timed
     - 1
     - 1
   * - study ring, eleven stamps made again and the tied ring's reference run again
     - 11
     - 11
   * - study ring_sigma, samples 0 and 1 run again
     - 10
     - 19
   * - study peer, fourteen stamps made again and CharLib's one arc run again
     - 3
     - 3
   * - ``signoff run``, five corners and five faults (the faults 120 s)
     - 246
     - 465
   * - ``report``, 13 histograms
     - about 5
     -

The clean clone of 50134ef ran with an empty HOME while a ``char`` run of six workers held
the machine's six other cores, so the figure is that of a loaded host. The nominal bench of the
DC-state start runs four transients a point, a scout and a measured run of each edge, where the
former bench ran two. The clean clone of e03ddc5 took 1719 s on another host of the same kind.

The sigma grid study's own loop loads its bench once for ten samples, which took about 14% off
a rerun of mux2_4's largest entry (150 against 174 CPU s on one core), and the rerun of the four
cells of LVF step 3 at five corners cost 117 CPU s on one core. The clean clone of ff217bd,
before that step, took 1739 s.

The clean clone of 7138a60 ran the ring study's eleven references, the whole ring Monte Carlo
and the sample step study in CI, and took 2233 s. Those three now run in full in ``make lib``,
which commits their figures, and CI holds the committed figures to a part run again or to a
stamp (the chapters "Ring predictor" and "LVF"). That took 1807 s, 7 s past 30 minutes, with
pytest beside the sample rebuild, where it lengthened the rebuild by about 70 s. pytest now runs
beside the studies instead, and the ring study cut to one ring or corner, as the planted fault
runs it, no longer runs a reference again.


Peer run
--------

``python -m index_sigma study peer`` runs CharLib 1.0.0 on nand3_1 and xnor2_1 at tt_025C_1v80
and holds its tables to the committed ones. The run folder ``build/peer/tt_025C_1v80/`` holds
CharLib's configuration ``charlib.yml`` (written as JSON, which YAML reads), one wrapper netlist a
cell and CharLib's Liberty. The configuration takes each output's base grid, the five input
transitions from 10 ps to 1.5 ns and five loads from 0.5 fF to ``max_capacitance``, the
library's thresholds (50% delay, 20 to 80% slew), the corner's temperature and supplies and the
corner's cut-down model section. CharLib's input ramp runs from 0 to 100% in its slew, so each
slew is the index value divided by 0.6. CharLib leaves pins that it does not know on one
floating node, which moved a B rise of nand3_1 from 0.783 to 0.540 ns in the probe before this
run was built, so the wrapper
gives the cell a subcircuit without well pins that ties VNB to VGND and VPB to VPWR around the
kit netlist.

CharLib runs in ``.venv-peer``, which ``make lib`` fills from PyPI and which the project never
edits. ngspice 45 in shared mode prints the results of ``.meas`` and keeps no vector of them,
and PySpice 1.5 drops the output of the run command, so CharLib finds no delay. The project's
adapter ``index_sigma/peer/adapter.py``, loaded by the peer run only, keeps that output and adds
each measurement that CharLib asked for to the analysis that PySpice returns. A measurement that
ngspice printed no value for fails the run. The run also records the side state of each table
that CharLib writes, because CharLib writes one timing group per pin, from the state whose
delay is largest on average over the table, without ``when``. Each CharLib entry is compared
with the committed group of the same pin, sense and side state, looked up at the same ramp and
load, and the median relative difference of each cell and table must be within 10%. CharLib's
own failure, a missing, extra or repeated arc, a missing or garbled table or a side state that
the run did not record fails the study. The entries are written to ``build/reports/peer.json``.

.. list-table:: Peer run at tt_025C_1v80 on the libraries of LVF step 3, under ``taskset -c 0,1``
   :header-rows: 1

   * - cell
     - table
     - median difference
     - worst difference
   * - nand3_1
     - cell_rise, rise_transition, cell_fall, fall_transition
     - 0.02%, 0.03%, 0.02%, 0.04%
     - -0.69%, +1.74%, -0.32%, +1.01%
   * - xnor2_1
     - cell_rise, rise_transition, cell_fall, fall_transition
     - 0.09%, 0.01%, 0.16%, 0.14%
     - +2.06%, -1.83%, +3.37%, +3.31%

CharLib took 69 s of wall time and 85 CPU s, and the study 74 s, on 2 cores, in the run of LVF
step 3. Its 355 circuit loads with the cut-down section took 0.13 s at first and 0.20 s at the
end, where in that probe each load with the whole combined model library had taken about 23 s
longer than the last. The adapter sends ``set num_threads=1`` as soon as CharLib's ngspice
starts, because ``OMP_NUM_THREADS=1`` alone leaves ngspice 45 on two threads. Ten one-arc runs of
xnor2_1 then took 1.60 s of wall time and 1.60 CPU s, against 2.47 s and 2.75 CPU s without it.

``make lib`` writes the study's result to ``lib/peer.toml``: the median and worst difference of
each cell and table, the side state of each arc, and CharLib's delay and transition of one arc
at one point (xnor2_1's A to Y rise with B low, at the third slew and load of its grid). Beside
them stand stamps of CharLib's and PySpice's installed versions, read from the packages'
metadata, the bytes of ``index_sigma/peer/*.py`` and ``index_sigma/studies/peer.py``, the
configuration and each wrapper netlist with their paths cut to file names, the model section's
hash, the version of CharLib's ngspice, and the ``when`` and tables of each compared group of
the committed library. In ``make test`` the study installs CharLib into ``.venv-peer``, runs it on
that one arc at that point and holds its values to the committed ones within 1e-6, the
precision of ngspice's printed measurements, and makes every stamp again. A missing, extra or
changed stamp fails the study, naming it, so a change of the peer code, of the library's groups
or of CharLib's release can't pass on a median that the current code never made. The install
took 72 s of wall time and the check 3.7 s under ``taskset -c 0,1`` on a busy host.

CharLib's Liberty gives every input a capacitance of
0, writes ``nom_voltage`` 3.3 and names two templates of different index alike, none of which the
study reads.

