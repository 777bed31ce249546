LVF
===

The sigma tables of a library come from Monte Carlo runs on the kit's mismatch section
(``tt_mm`` of the combined model library), which draws every device's local variation as LVF
assumes. Sample k draws with seed 1000 + k, and every library and check takes 100 samples. A
cell's early and late sigma of each delay and transition are written as ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition``, each
twice with ``sigma_type`` early and late, in every timing group of the cell. They reference
``lu_table_template`` groups, because OpenSTA drops a sigma table on an ``ocv_table_template``.

Cells with ``lvf = true`` in ``index_sigma/char/cells.toml`` get sigma tables at every corner.
These are inv_8 and the tied nand3_1 now. Every other cell stands in ``signoff/pending`` under
``plan:lvf:CELL`` until it has them.

Samples
-------

Each cell has one LVF deck, the cell bench of ``decks/cell.sp`` on the cell's own cut-down
``tt_mm`` section (``build/models/lvf/CELL/tt_mm.spice``). ``make lib``, CI and the studies fill
it the same way, so a seed draws the same devices in all of them. The section is cut per cell,
because the order of the subcircuits in the model file would otherwise follow the other cells of
a run. Before each ``char`` run with LVF, one arc point of the first cell is simulated on sample
0 with the cut-down section and with the whole library's ``tt_mm``, and every delay and
transition must agree to 1e-6 relative.

A worker takes one sample of one cell at a time. It runs ``setseed`` and ``mc_source``, then one
transient per point of every corner, with the point's input levels, loads, gmin and temperature
set again at each run, because ``mc_source`` drops every ``alter``. One draw thus serves all five
corners. The transient of a sample takes its step and rests from the nominal point, without a
scout run.

.. list-table:: Transient of one sample point
   :header-rows: 1

   * - quantity
     - value
   * - step
     - the step of the nominal point (1/40 of its faster output edge)
   * - rest after each input ramp
     - 1.1 times the nominal slowest delay and four slower output edges, doubled where the
       output is not within 1% of its rail before the second ramp
   * - end
     - 1.1 times the slowest delay and two slower output edges after the second ramp, doubled
       where the output has not passed its far slew threshold

The values of each sample are stored as ``build/lvf/samples/CELL/SEED.json``, by corner, arc,
transition and load, with a hash of the deck text, the model files, the bench and sample code and
the ngspice version. A later run reuses only samples of the same hash.

Sigma
-----

The early sigma of a table entry is the root mean square of the deviations below the sample
mean, taken over the samples below it. The late sigma is the same above the mean. A group
without ``when`` over several side states takes, entry by entry and table by table, the samples
of the state whose nominal value is largest there, as its nominal tables do.

Each timing group has one LVF index for its eight sigma tables, apart from its nominal index.
It starts with five input transitions from 10 ps to 1.5 ns and five loads from 0.5 fF to the
output's ``max_capacitance``, both geometric and rounded to the written digits, so that a
rebuild on the index read back from a library simulates the same values. The samples are then
taken at the centre of every index cell. Where a centre's direct sigma differs from the bilinear
interpolation by more than 1 ps for a delay or 0.5 ps for a transition, the next round takes
the midpoints of that cell's four edges. An edge midpoint that misses splits its own axis, and a
cell whose edges all pass is split in both. A group that would need more than 20 points on an
axis is left out and must stand in ``signoff/pending`` under ``lvf:CELL/CORNER/GROUP``.

Checks
------

.. list-table::
   :header-rows: 1

   * - study
     - compares
     - bound
   * - ``sigma_grid``
     - where CI has just simulated the cell's LVF, every committed and rebuilt entry against the
       stored samples reduced by the study's own code, and the samples of entry (0, 0) of each
       table against the study's own sample loop with the cache bypassed. Every other cell and
       corner with LVF at the entry of ``lib/CORNER/sigma_entries.toml`` (the largest sigma when
       ``make lib`` wrote it) against a same-seed rerun by the study's own loop
     - one unit of the tenth written digit, 1e-9 of each sample, 1% of early and late sigma
   * - ``sigma_off_grid``
     - interpolated early and late sigma against a same-seed direct Monte Carlo at three fixed
       points of each LVF group, a tenth of an interval or more away from every index value and
       every centre: the second interval of both axes, the last of both, and the last input
       transition interval with the second load interval
     - 1 ps for a delay, 0.5 ps for a transition
   * - ``sigma_deck``
     - entry (2, 2) of the inv_8 delay sigma at tt_027C_1v80 against 100 samples of a deck of its
       own (``decks/sigma_check.sp``) with seeds 5000 + k, measured by ngspice's ``meas``
     - 30%, and the written rise and fall must differ by more than 30%
   * - ``sigma_path``
     - OpenSTA's late and early arrival on inv_8 driving the tied nand3_1 in
       ``sta::set_pocv_mode normal`` against the sum of the table means plus and minus 3 times the
       root sum of squares of the looked-up late or early sigmas
     - 2e-6 ns

``make lib`` runs ``sigma_off_grid`` on every cell and corner with LVF and writes its worst
figures to ``lib/sigma_off_grid.txt``. CI runs it on the LVF that it has just simulated.

Each sigma fault is a patch under ``tests/faults/`` whose command is
``study sigma_grid --cell sky130_fd_sc_hd__inv_8 --corner tt_027C_1v80 --entry 0,0``. That cut
runs entry (0, 0) through the characteriser's own sample loop, reduction and table assembly
with a fresh sample store, and through the study's own loop, and holds the three against each
other and the committed entry.

.. list-table:: Planted sigma faults
   :header-rows: 1

   * - fault
     - patch
     - caught as
   * - early and late swapped on inv_8's A to Y group
     - ``early_late_swapped.patch``
     - the characteriser's early sigma of every table misses the study's own
   * - rise delay sigma written onto the fall delay
     - ``rise_sigma_on_fall_arc.patch``
     - the characteriser's cell_fall sigma misses the study's own
   * - sample 3 takes the nominal values
     - ``sample_skipped.patch``
     - sample 3 of every table misses the study's own loop

Results
-------

The committed sigma tables come from one ``make lib`` run on 7 workers (``taskset -c 1-7``).
Its ``char`` step took 2800 s of wall time and 18182 CPU s for the nine cells at five corners,
with the nominal tables found in the result cache, and its off-grid study took about a minute.
The nominal tables came out identical to the libraries before it. Its first two LVF rounds
were mostly taken from the sample store of an earlier run of the same sample code, stopped
after about 620 s on 7 workers because it mixed the samples of the two cells (see the test
``test_cells_that_share_an_arc_label_keep_their_own_samples``). The tied cell's samples at the
points that both cells shared were removed from that store and simulated again.

.. list-table:: LVF index and cost of that run
   :header-rows: 1

   * - cell
     - index points of a timing group (five corners)
     - points simulated a timing group and corner, 100 samples each
     - CPU s of samples in the run, five corners
     - largest sigma
   * - inv_8
     - 7 by 9 to 8 by 12 (63 to 96 points)
     - 195
     - 7000
     - 17.9 ps (cell_fall at 1.5 ns and the largest load, tt_125C_1v80)
   * - tied nand3_1
     - 13 by 17 to 15 by 18 (221 to 270 points)
     - 565
     - 11304
     - 49.4 ps (cell_fall at 1.5 ns and the largest load, tt_n40C_1v80)

Both took 9 rounds. In CI one inv_8 transient of a sample cost 0.096 CPU s (866 CPU s for the
9 by 10 index at tt_027C_1v80), so a refined inv_8 timing group costs about 31 CPU minutes a
corner in ``make lib`` and 14 in CI.

The sigma of a delay grows with the input transition where the switching threshold of each
device sets when the output moves (inv_8 cell_fall 3.6 ps at 429 ps and 11.3 ps at 1.5 ns, both
at 0.5 fF), which the bilinear table follows only on a fine index. The worst probe of the final
indexes was 0.97 of the bound.

The off-grid study of that run (``lib/sigma_off_grid.txt``) passed at all 30 points. Its worst
delay sigma error was -0.369 ps (tied nand3_1, late cell_fall at 1313 ps and 2.86 fF,
tt_100C_1v80) and its worst transition sigma error +0.367 ps (inv_8, early fall_transition at
1420 ps and 959 fF, tt_025C_1v80).

.. list-table:: Second looks at tt_027C_1v80
   :header-rows: 1

   * - study
     - figures
   * - ``sigma_deck`` at 122.5 ps and 23.77 fF
     - cell_rise early 0.537 ps written against 0.544 ps from the separate deck, late 0.553 ps
       against 0.489 ps, cell_fall early 1.374 ps against 1.616 ps, late 1.246 ps against
       1.270 ps (bound 30%). Rise and fall differ by 61% and 56%.
   * - ``sigma_path``, 0.1 ns input and 5 fF load
     - late arrival 56.193 ps (rise) and 140.726 ps (fall), early 49.657 ps and 126.067 ps,
       each within 0.0005 ps of the hand sum
