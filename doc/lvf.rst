LVF
===

The sigma tables of a library come from Monte Carlo runs on the kit's mismatch section
(``tt_mm`` of the combined model library), which draws every device's local variation as LVF
assumes. Sample k draws with seed 1000 + k, and every library and check takes 100 samples. A
cell's early and late sigma of each delay and transition are written as ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition``, each
twice with ``sigma_type`` early and late, in every timing group of the cell. They reference
``lu_table_template`` groups, because OpenSTA drops a sigma table on an ``ocv_table_template``.

Cells with ``lvf = true`` in ``index_sigma/char/cells.toml`` get sigma tables at every corner,
and a cell with a list of corners there gets them at those corners. The three ring cells
(inv_8, the tied nand3_1 and mux2_4) have them at every corner. xnor2_1, nand3_1, nand2_1 and
buf_2 had them from LVF step 3, but the move of the nominal bench to the DC state voided their
stored samples (section Samples). They have no sigma tables in this library and stand in
``signoff/pending`` under ``plan:lvf:CELL`` until their LVF is simulated again, as do a221oi_1
and fa_2 until they have theirs. OpenSTA times a timing group without sigma tables at a sigma of
0 and gives no warning, so ``python -m index_sigma report`` prints every such group at each
corner.

Samples
-------

Each cell has one LVF deck, the cell bench of ``decks/cell.sp`` on the cell's own cut-down
``tt_mm`` section (``build/models/lvf/CELL/tt_mm.spice``). ``make lib``, CI and the studies fill
it the same way, so a seed draws the same devices in all of them. The section is cut per cell,
because the order of the subcircuits in the model file would otherwise follow the other cells of
a run. Before each ``char`` run with LVF, one arc point of the first cell is simulated on sample
0 with the cut-down section and with the whole library's ``tt_mm``, and every delay and
transition must agree to 1e-6 relative.

A worker takes one sample of one cell at a time. It runs ``setseed`` and ``mc_source``, then the
transients of every point of every corner, with the point's input levels, loads, gmin and
temperature set again at each run, because ``mc_source`` drops every ``alter``. One draw thus
serves all five corners. The transients of a sample are sized from the nominal point, without a
scout run. A worker keeps its bench loaded from one sample to the next, and the studies' own
loop loads its bench once for ten samples, because the draw of a sample depends on its seed
alone. The sigma grid study holds the two to each other sample by sample in every CI run.

Each input edge of a sample point gets a transient of its own. It starts from the DC operating
point of the input vector before the edge and ends soon after the output has passed its far
slew threshold, because nothing later is measured. Most of the former transient of both edges
was the rest that let the first output edge settle and the tail after the second.

.. list-table:: Transient of one input edge of a sample point
   :header-rows: 1

   * - quantity
     - value
   * - start
     - the DC operating point with the input at its level before the edge and the side inputs
       held. The output must be within 1% of its rail there.
   * - input
     - a straight ramp from 10 ps on, whose 20 to 80% time is the point's input transition
   * - step
     - the nominal point's own step, 1/40 of its faster full output swing, on both edges
   * - end
     - 1.1 times the edge's nominal delay and 0.6 of its nominal full output swing after the
       input's delay threshold, doubled where the output has not passed its far slew threshold

The nominal run of a point starts each edge from the same DC state, with the same start, ramp
and step (chapter "Characterisation", section Bench), and goes on until the output has settled,
because internal power needs the supply charge of the whole edge. A sample thus starts from the
same state and takes the same step as its nominal run, and ends earlier. The nominal tables of
earlier libraries took the second edge of a two-edge transient instead, which starts from the
state that the first edge left.

The values of each sample are stored as ``CELL/SEED.json`` in the sample store, by corner, arc,
transition and load, with a stamp. The stamp hashes the deck made portable, in which the path of
every included file is replaced by the SHA-256 of that file, together with the code of
``samples.py`` and ``bench.py`` as the run imported it, the transient and the ngspice version
(``index_sigma/spice/stamp.py``, which keys the result cache as well). The same deck filled in
another folder or clone thus gives the same stamp. A later run reuses only samples of the same
stamp, so a run that was stopped resumes with the samples and points that it lacks, and any edit
of ``samples.py`` or ``bench.py`` simulates every sample again. The nominal bench's move to the
DC state was such an edit. The store is ``build/lvf/samples`` unless the environment variable
``INDEX_SIGMA_SAMPLES`` names another folder, which may lie outside the work tree so that it
outlives a fresh clone.

Sigma
-----

The early sigma of a table entry is the root of twice the sum of the squared deviations below
the sample mean, divided by the number of all samples. The late sigma is the same above the
mean. For a symmetric spread both equal the standard deviation, and the mean of their squares
is the variance with divisor n. The divisor is the count of all samples and not the count on one
side, because a sample that crosses the mean as the slew or load changes would otherwise move
the sigma of its side by a jump of about 1/(2m) of it, where m is the count on that side. That
is about 0.5 ps on a 49 ps sigma with 100 samples, half the bound between index points, which
the refinement chased with index points that no smooth table can use. The price is some of the
asymmetry. The late sigma is that of the former divisor times the root of 2p, where p is the
share of samples above the mean, so a right-skewed spread gets a smaller late and a larger early
sigma. On a lognormal spread of skewness 0.95, one arc's mean plus 3 late sigmas understates its
99.865% point by 23.8%, where the former divisor gave 18.8%.

A group without ``when`` covers several side states. Its nominal entry is the largest of its
states' nominal values, and in each sample its value is the largest of that sample's values over
the same states, because a seed draws the same devices in every state. Its early and late sigma
are those of these per-sample largest values. Each state's samples are taken at every point of
the group's own index. The largest over the states is continuous in slew and load, so the group's
sigma does not jump where two states' nominal values cross.

At a crossing the mean of the largest value lies above the larger nominal value, by about 0.56
of the states' sigma for two independent states of equal mean, and that gap is not written,
because the nominal table keeps the largest nominal value. The spread of the largest value
about its own mean is also narrower than a state's (0.84 of it for two tied states), so on its
own it would give OpenSTA a late bound of the nominal value plus 2.52 sigma, where each state's
own group gives 3. The late sigma of the group is therefore never written below a floor, the
largest over its states of the state's own late sigma plus a third of the state's nominal value
less the group's. At OpenSTA's default quantile of 3, the floor keeps the group's late bound at
or above every state's own. The early sigma is that of the largest value, which is narrower
than a state's near a crossing. OpenSTA times the ``when`` groups beside the group without
``when`` and takes the worst, so each state's own spread still serves early analysis. A group
of one state gets exactly that state's early and late sigma. A state that lacks a sample, or a
nominal value or sample that is not finite, stops the run.

The characteriser (``group_early_late`` in ``index_sigma/char/lvf.py``) and the studies' own
reductions (``index_sigma/studies/sigma.py``) apply this rule in code written apart, so that the
sigma studies judge the characteriser's rule with code of their own. The LVF report of a
``char`` run (``build/reports/lib/char_CORNER.json``, key ``lvf.groups``) gives, for each group
over several states, the count of entries where the floor set the late sigma and each of them
(``floored_entries``, ``floored_at``), and the largest gap between the samples' mean and the
nominal value with its entry (``largest_mean_gap_ps``, ``largest_mean_gap_at``).

Each timing group has one LVF index for its eight sigma tables, apart from its nominal index.
At each cell's lead corner, the one of median temperature (tt_027C_1v80 of the five), it starts
with five input transitions from 10 ps to 1.5 ns and five loads from 0.5 fF to the output's
``max_capacitance``, both geometric and rounded to the written digits, so that a rebuild on the
index read back from a library simulates the same values. The other corners start from the
final index of the same group at the lead corner once that is done. Their load axis keeps its
least load, every other load is scaled by the ratio of the two corners' ``max_capacitance``
above the least load, and the last load is the corner's own ``max_capacitance`` as written. A
group without ``when`` starts from the base grid at the lead corner like every other group, and
not from the union of its states' indexes.

The samples are then taken at the centre of every index cell. Where a centre's direct sigma
differs from the bilinear interpolation by more than 1 ps for a delay or 0.5 ps for a
transition, the next round takes the midpoints of that cell's four edges. An edge midpoint that
misses splits its own axis, and a cell whose edges all pass is split in both. A group that would
need more than 20 points on an axis is left out and must stand in ``signoff/pending`` under
``lvf:CELL/CORNER/GROUP``.

The sigma studies pass over a group that lacks LVF only where the list names it so, and fail on
a group that the list names but that has LVF. The largest entry of a cell in
``sigma_entries.toml`` is taken over the groups that are written.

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
       ``make lib`` wrote it) against a same-seed rerun by the study's own loop. A row names the
       group and its states in group order, which must be the group's own. A group without
       ``when`` is rerun in each of its states and reduced by the studies' own group rule
     - one unit of the tenth written digit, 1e-9 of each sample, 1% of early and late sigma
   * - ``sigma_off_grid``
     - interpolated early and late sigma against a same-seed direct Monte Carlo at three fixed
       points of each LVF group, a tenth of an interval or more away from every index value and
       every centre: the second interval of both axes, the last of both, and the last input
       transition interval with the second load interval. A group without ``when`` is run in
       each of its states and reduced by the studies' own group rule
     - 1 ps for a delay, 0.5 ps for a transition
   * - ``sigma_deck``
     - entry (2, 2) of the inv_8 delay sigma at tt_027C_1v80 against 100 samples of a deck of its
       own (``decks/sigma_check.sp``) with seeds 5000 + k, measured by ngspice's ``meas``
     - 30%, and the written rise and fall must differ by more than 30%
   * - ``sigma_path``
     - OpenSTA's late and early arrival on inv_8 driving the tied nand3_1, and on inv_8 driving
       xnor2_1's pin A with pin B held at 0 and at 1, in ``sta::set_pocv_mode normal``, against
       the sum of the table means plus and minus 3 times the root sum of squares of the
       looked-up late or early sigmas of the group that holds. A timed arc whose group lacks a
       sigma table fails the study, which names the group, and a path through a cell with a
       ``plan:lvf`` row is reported as not timed
     - 2e-6 ns
   * - ``sample_step``
     - early and late sigma of every delay and transition of every arc that an LVF cell
       simulates, at the smallest, the middle and the largest point of its index at
       tt_027C_1v80, from the sample transient against the same transient at four times the
       points per swing, run after each input edge as long as the former rest, on the same 100
       draws
     - 0.05 ps or 1% of the reference sigma, whichever is larger
   * - ``sample_step_current``
     - the stamps and settings in ``lib/sample_step.txt`` against those of this code, and the
       misses that it lists
     - equal stamps and settings, no miss

``make lib`` runs ``sigma_off_grid`` on every cell and corner with LVF and ``sample_step`` on
every LVF cell, and writes their worst figures to ``lib/sigma_off_grid.txt`` and
``lib/sample_step.txt``. CI runs ``sigma_off_grid`` on the LVF that it has just simulated.

``sample_step`` cost 129 s of CI's 2 cores on inv_8 alone, so CI runs ``sample_step_current`` in
its place. The summary of ``make lib`` holds the sample store's stamp of each cell's two
transients (section Samples) and a line of the study's settings. CI computes the stamps again
and fails unless every one is as committed, the settings are this code's and no cell has a miss.
The transients of a sample thus cannot change without a ``make lib`` that runs the study again
on every LVF cell, and the sigma grid study, which holds every committed entry of inv_8 at
tt_027C_1v80 to the samples that CI has just simulated, fails on any table that a changed
transient would move.

The reference of ``sample_step`` starts each edge from the DC state as the sample transient
does, so that it judges the step and the window alone. A first run of the study in ``make lib``
took the former transient of both edges as its reference instead. inv_8 and the tied nand3_1
then passed every figure (worst +0.041 ps against 0.114 ps), and mux2_4 missed one of 168: the
late cell_rise sigma of S to X with A0 high and A1 low at 10 ps and 0.5 fF was 2.979 ps against
2.901 ps (+2.7%). That is the point where the nominal rise delay moves most between the two
starts (1.4%), so the difference came from the state that the former first edge left. The
nominal tables now start from the DC state as well.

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

The committed sigma tables of inv_8, the tied nand3_1 and mux2_4 come from the ``make lib`` run
that moved every nominal edge to the DC state (Characterisation, section Results). The change
of bench voided every stored sample, so its ``char`` step simulated all of their samples again,
on 7 workers with the sample store outside the work tree, in 6541 s of LVF rounds (12 rounds)
after 2930 s of nominal tables.

.. list-table:: LVF index and cost of the DC-state run
   :header-rows: 1

   * - cell
     - index points of a timing group
     - points simulated a timing group and corner, 100 samples each
     - CPU s a transient
     - CPU s of samples, five corners
     - largest sigma
   * - inv_8
     - 9 by 10 at tt_025C_1v80, tt_027C_1v80 and tt_n40C_1v80, 10 by 12 at tt_100C_1v80, 9 by
       11 at tt_125C_1v80
     - 202 at tt_027C_1v80 from the base grid, 162 to 240 elsewhere
     - 0.033
     - 6388
     - 17.30 ps (early cell_fall at 1.5 ns and 1218 fF, tt_125C_1v80)
   * - tied nand3_1
     - 13 by 16, five corners
     - 470 at tt_027C_1v80, 388 elsewhere
     - 0.016
     - 6550
     - 50.36 ps (late cell_fall at 1.5 ns and 171.6 fF, tt_n40C_1v80)
   * - mux2_4
     - 6 by 6 to 7 by 7, five corners
     - 515 at tt_027C_1v80 for its 9 timing groups and 6 arcs, 464 at each other corner
     - 0.064
     - 30322
     - 45.91 ps (late cell_rise of S to X with A0 low and A1 high, at 1.5 ns and 15.5 fF,
       tt_n40C_1v80)

The three cells' samples took 43260 CPU s, against 40527 CPU s in the fourth run of the former
bench below. The tied nand3_1's and mux2_4's indexes came out the sizes they had then, while
inv_8's grew by one point on each axis at four corners (8 by 9 to 9 by 10 at tt_027C_1v80, where
its refinement starts) and stayed 9 by 10 at tt_025C_1v80. mux2_4's at the four other corners
again started from tt_027C_1v80's and gained no point. Its 30322 CPU s are 6064 a corner on
average, 674 a timing group and 1011 a simulated arc.

mux2_4 has three groups without ``when``, A0 to X, A1 to X and S to X, each over two states. The
floor set the late sigma at few entries of the first two and at about a third of the third.

.. list-table:: mux2_4's groups without ``when`` in the DC-state run
   :header-rows: 1

   * - group
     - entries where the floor sets the late sigma, tt_025C, tt_027C, tt_100C, tt_125C, tt_n40C
     - largest gap between the samples' mean and the nominal table
   * - A0 to X
     - 15, 14, 1, 4 and 2 of 168. At tt_027C_1v80 on cell_fall (10) and fall_transition (4),
       at slews up to 0.43 ns and at 2.9, 333 and 569 fF
     - -2.70 ps (rise_transition at 10 ps and 521 fF, tt_n40C_1v80)
   * - A1 to X
     - 14, 14, 5, 8 and 2 of 168, at the same tables and points as A0 to X
     - +2.58 ps (cell_fall at 1.5 ns and 567 fF, tt_025C_1v80)
   * - S to X
     - 54, 54, 45, 50 and 58 of 144. At tt_027C_1v80 on cell_fall (14), rise_transition (17)
       and fall_transition (23), over most slews and loads
     - -3.82 ps (cell_rise at 1.5 ns and 567 fF, tt_025C_1v80)

A negative gap is a mean of the largest values below the nominal table. The mismatch section's
spread is not centred on the nominal device, so a state's own samples have such a gap too.

The off-grid study of the run passed at all 165 points of the three cells at five corners. Its
worst delay sigma error was +0.421 ps (mux2_4, late cell_fall of S to X with A0 low and A1
high, at 1339 ps and 441.3 fF, tt_125C_1v80), and its worst transition sigma error +0.350 ps
(inv_8, early fall_transition at 1420 ps and 959 fF, tt_025C_1v80). On the 45 points of the
groups without ``when``, the worst delay sigma error was S to X's +0.421 ps at that same point,
and the worst transition sigma error A1 to X's -0.152 ps (late fall_transition at 1125 ps and
7.57 fF, tt_100C_1v80).

Before the DC-state run, the sigma tables came from the ``make lib`` runs below. Its ``char``
step was run four times. The first run was stopped in its second LVF round, once it was plain that mux2_4 at five corners
would not finish in the time at hand, and the cell list then gave mux2_4 LVF at tt_027C_1v80
only. The second run wrote libraries whose load axes at the four corners started from
tt_027C_1v80 ended one written digit below ``max_capacitance``, which
``tests/test_committed_lvf.py`` caught. The third run, after that fix, wrote inv_8 and the tied
nand3_1 at five corners and mux2_4 at tt_027C_1v80 on 8 workers in 2373 s. The fourth run, with
``lvf = true`` for mux2_4, wrote the committed files. An edit of the sample code after the third
run had voided the sample store, so it simulated every sample again, and inv_8, the tied
nand3_1 and mux2_4 at tt_027C_1v80 came out exactly as the third run wrote them. It took 6520 s
of wall time on 7 workers, with one or two other processes on the machine, and found the
nominal tables in the result cache.

.. list-table:: LVF index and cost of the fourth run (the CPU s of mux2_4 at tt_027C_1v80 are the
   third run's)
   :header-rows: 1

   * - cell
     - index points of a timing group
     - points simulated a timing group and corner, 100 samples each
     - CPU s a transient
     - CPU s of samples
     - largest sigma
   * - inv_8
     - 8 by 9 to 9 by 11 (72 to 99 points), five corners
     - 159 at tt_027C_1v80 from the base grid, 128 to 197 elsewhere
     - 0.032
     - 5165 for five corners
     - 17.3 ps (cell_fall, tt_125C_1v80)
   * - tied nand3_1
     - 13 by 16 (208 points), five corners
     - 470 at tt_027C_1v80, 388 elsewhere
     - 0.016
     - 6388 for five corners
     - 50.4 ps (cell_fall, tt_n40C_1v80)
   * - mux2_4
     - 6 by 6 to 7 by 7 (36 to 49 points), five corners
     - 515 at tt_027C_1v80 for its 9 timing groups and 6 arcs, 464 at each other corner, where
       no point was added to the index of tt_027C_1v80
     - 0.061
     - 28974 for five corners, 5856 at tt_027C_1v80, so 5780 a corner elsewhere (642 a timing
       group, 963 a simulated arc)
     - 45.9 ps (late cell_rise of S to X with A0 low and A1 high, tt_n40C_1v80)

Each point costs two transients a sample. The largest sigma of mux2_4 at the other corners is
40.4 ps (tt_125C_1v80) to 44.5 ps (tt_025C_1v80), on the same group and table.

The off-grid study of the fourth run passed at all 165 points of the three cells at five corners
in 232 s. Its worst delay sigma error was +0.420 ps (mux2_4, late cell_fall of S to X with A0
low and A1 high, at 1339 ps and 441.3 fF, tt_125C_1v80), and its worst transition sigma error
+0.350 ps (inv_8, early fall_transition at 1420 ps and 959 fF, tt_025C_1v80). The sample step
study then took 326 s and missed none of its 216 figures.

Step 3
~~~~~~

The third step gave xnor2_1, nand3_1, nand2_1 and buf_2 LVF at five corners. Their 12 timing
groups simulate 14 arcs a corner, counting each state of xnor2_1's two groups without ``when``.
Before the run, the step was estimated from mux2_4's 963 CPU s a simulated arc and corner at
67,400 CPU s, 18.7 CPU hours or 2.7 hours on 7 workers.

``char`` ran twice on 7 workers and found the nominal tables in the result cache. The first run
was stopped after 68 minutes in its eighth LVF round, because xnor2_1's group without ``when``
of B to Y at tt_027C_1v80 was still being split across a jump of its sigma, and its four other
corners would then have started from that index. With the rule for such jumps in place, the
second run took the first run's samples from the store and wrote the committed files of commit
295a000 in 2748 s of wall time (17,579 s user CPU). The CPU of the first run was not recorded. The CPU of each
cell below is therefore its CPU a transient in the second run times two transients for each of
the 100 samples of every point that the step simulated. buf_2 took all its samples from the
first run, so its CPU a transient comes from 10 samples of its 49 index points at
tt_027C_1v80 run afterwards by the studies' own loop on one core.

.. list-table:: LVF index and cost of step 3
   :header-rows: 1

   * - cell
     - index points of a timing group
     - points simulated a corner, 100 samples each
     - CPU s a transient
     - CPU s for five corners
     - CPU s a timing group and corner, and a simulated arc and corner
     - largest sigma
   * - xnor2_1
     - 5 by 5 to 11 by 13, groups without ``when`` 8 by 9 and 11 by 10
     - 469 to 778
     - 0.034
     - 20,370
     - 679, 509
     - 53.8 ps (late cell_fall of B to Y with A low, tt_125C_1v80)
   * - nand3_1
     - 10 by 12 to 11 by 15
     - 741 to 916
     - 0.015
     - 11,550
     - 770, 770
     - 60.3 ps (early cell_fall of B to Y, tt_027C_1v80)
   * - nand2_1
     - 11 by 13 to 12 by 14 and 11 by 16
     - 589 to 727
     - 0.012
     - 7,820
     - 782, 782
     - 66.8 ps (late cell_fall of B to Y, tt_125C_1v80)
   * - buf_2
     - 7 by 7 to 8 by 8
     - 85 to 123
     - 0.025
     - about 2,490
     - 498, 498
     - 84.7 ps (early cell_rise, tt_n40C_1v80)

The step took 42,230 CPU s in this count, 11.7 CPU hours or 603 CPU s a simulated arc and
corner, and about 1.9 hours of wall time over both runs. That is 0.63 of the estimate, because a
transient of these cells costs a fifth to a half of mux2_4's. Every largest sigma lies at the
slowest input transition, 1.5 ns, where the switching threshold of the input stage sets the
delay.

Six groups without ``when`` of xnor2_1 were left out, each at its first probe round, and stood
in ``signoff/pending``: B to Y at every corner but tt_n40C_1v80 and A to Y at tt_100C_1v80 and
tt_125C_1v80. Each jumped on late cell_fall at 1.5 ns where the slowest state turned between
about 20 and 75 fF, by 22.6 to 30.5 ps. The ``when`` groups of both states had LVF at every
corner, so OpenSTA had a sigma for every arc of xnor2_1 once a side input was held or the
default arcs were disabled. The rule for such jumps is gone with the per-sample largest value of
section Sigma, and these groups come back with the next LVF run of xnor2_1.

The off-grid study of the step passed at all 327 points of the seven cells at five corners in
407 s on 7 workers. Its worst delay sigma error was +0.815 ps (xnor2_1, late cell_fall of A to Y
with B high at 1179 ps and 35.03 fF, tt_027C_1v80), and its worst transition sigma error, still
inv_8's, +0.350 ps. The sample step study then took 516 s and missed none of its 464 figures
(worst -0.103 ps against 0.295 ps, nand3_1's late rise_transition of C to Y at 1.5 ns and
139.5 fF). The rows of inv_8, the tied nand3_1 and mux2_4 in both summaries came out as the
fourth run wrote them. The ring and ring sigma studies then took 122 and 116 s and wrote their
summaries unchanged. The second ``make lib`` stopped after ``char`` on a row that the pending
list held for the run's duration, and its later steps were run by hand with the same commands,
so that ``make lib`` took about 65 minutes in all.

Former and new transient
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m index_sigma benchmark lvf_cost`` refines inv_8 and the tied nand3_1 at tt_027C_1v80
from the base grid twice, with the former transient of both edges and with the transient per
edge, on the same seeds and with the same divisor, each with its own sample store. Its run on 2
workers, beside the second ``make lib`` run, gave:

.. list-table:: Former and new sample transient, same seeds, tt_027C_1v80
   :header-rows: 1

   * - cell
     - transient
     - final index
     - points simulated
     - transients
     - time points a transient
     - CPU s
   * - inv_8
     - former
     - 8 by 9
     - 159
     - 15900
     - 865
     - 2625
   * - inv_8
     - edge
     - 8 by 9
     - 159
     - 31800
     - 156
     - 1153
   * - tied nand3_1
     - former
     - 13 by 16
     - 470
     - 47000
     - 951
     - 3438
   * - tied nand3_1
     - edge
     - 13 by 16
     - 470
     - 94000
     - 162
     - 1566

Both transients gave the same index and the same points, so the sample step study's agreement
holds for the refinement as well. The transient per edge cuts the CPU of a timing group 2.28
times for inv_8 and 2.20 times for the tied nand3_1, with 2.8 and 2.9 times fewer time points a
point. The same benchmark with ``--corner tt_125C_1v80 --transient edge`` refined both cells from
the base grid at tt_125C_1v80 in 11 rounds (inv_8 9 by 10, 205 points, tied nand3_1 12 by 15,
422 points), where ``make lib`` started them from the tt_027C_1v80 index and simulated 152 and
388 points in 2 to 3 rounds. The lead corner's start thus saves 1.1 to 1.35 times the points and
most of the rounds. Fewer probe rounds were not tried as a lever of their own.

Against the libraries of the former method and divisor, the tied nand3_1 went from 13 by 17 to
15 by 18 index points to 13 by 16 at every corner, as the probe of the divisor predicted. inv_8,
whose sigma stays below 18 ps, went from 7 by 9 to 8 by 12 to 8 by 9 to 9 by 11, about the same
size, because four of its corners now start from the index of tt_027C_1v80 and keep its points.

Cost of a sample
~~~~~~~~~~~~~~~~

``python -m index_sigma benchmark sample_cost`` times samples of inv_8 and the tied nand3_1 at
the four corners of their committed tt_027C_1v80 index with each transient, and splits the CPU
of a sample by part: ``setseed`` and ``mc_source``, the ``alter`` and ``option`` commands of the
overrides, the transient (with ``destroy``), the reading of vectors with the goal functions, and
the write of the stored sample. Its run with 20 samples on 6 workers of an otherwise quiet
machine, after ``make lib``, gave these CPU milliseconds a sample of the four points.

.. list-table:: CPU of one sample at four points, ``benchmark sample_cost --samples 20``
   :header-rows: 1

   * - cell
     - transient
     - ``mc_source``
     - overrides
     - transient
     - measurement
     - store
     - transients
     - time points a transient
   * - inv_8
     - edge
     - 66.3
     - 0.7
     - 244.1
     - 5.7
     - 0.5
     - 8
     - 213
   * - inv_8
     - edge_long
     - 73.3
     - 0.8
     - 587.3
     - 6.7
     - 0.6
     - 8
     - 538
   * - inv_8
     - former
     - 67.4
     - 0.4
     - 567.5
     - 5.2
     - 0.5
     - 4
     - 1078
   * - tied nand3_1
     - edge
     - 30.1
     - 0.7
     - 103.7
     - 6.0
     - 0.4
     - 8
     - 191
   * - tied nand3_1
     - edge_long
     - 31.5
     - 0.8
     - 285.8
     - 6.6
     - 0.4
     - 8
     - 572
   * - tied nand3_1
     - former
     - 28.5
     - 0.3
     - 235.1
     - 5.0
     - 0.4
     - 4
     - 1082

``edge_long`` is the transient per edge from the DC state run as long as the former rest after
each edge, the sample step study's reference at its full step. It costs as much as the former
transient or more, so the transient per edge pays only through its early end, and the two
levers were kept together.

The transient takes almost all of a sample's CPU once ``mc_source`` is shared by many points, as
it is in ``make lib``, where one draw serves every point of a round at every corner. A time
point costs about the same in both transients (0.14 against 0.13 ms for inv_8), so the CPU
follows the count of time points. The corners of the index are the dear points, with the
slowest input ramps, so the transients of a whole index are shorter (156 time points on
average for inv_8 in the side-by-side run).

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
   * - ``sigma_path``, 0.1 ns input and 5 fF load, on the libraries of step 3
     - inv_8 driving the tied nand3_1: late arrival 56.297 ps (rise) and 140.862 ps (fall),
       early 49.780 ps and 126.203 ps. inv_8 driving xnor2_1 with B at 0: late 167.627 ps and
       113.350 ps, early 151.522 ps and 100.354 ps. With B at 1: late 120.969 ps and
       147.895 ps, early 105.721 ps and 135.231 ps. Each is within 0.0005 ps of the hand sum
