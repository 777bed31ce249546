Design review findings
======================

The plan of index-sigma was read against its requirements. Each finding is a case that fails
under the plan as first written, and it is given with its fix and the test or run that covers
it. Findings DR1 to DR11 come from the design review of the architecture, DR12 to DR16 from
the review of the CI sample, DR17 to DR20 from the review of the LVF step, DR21 to DR25 from
the review of the LVF cost step and the distributed route, DR26 to DR28 from the review of the
early and late divisor, and DR29 to DR34 from the review of the per-sample maximum, the parts by
pin and the stamps. Findings R1 to R5 come from a second review of the plan, and each was
checked with the shortest simulation that shows it where the part exists.

A finding is closed when its test or run exists and passes in CI. An open finding has a row in
``signoff/pending`` that carries its rule until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR1
     - high
     - One sign-off configuration judges every listed cell at every corner, so cells or corners
       that CI does not build fail as absent, and the tied cell is not in the kit's SPICE.
     - Every corner's library holds the six kit cells and the derived tied cell, all built
       nominally in CI. The tied cell gets a ``[[cell]]`` ``netlist`` entry and ``dont_use``.
     - ``signoff run`` in CI with five corners and every listed cell
     - closed. Every listed cell (nine since nand2_1 and buf_2 joined for mapping) is committed
       and judged at all five corners, the tied cell through its ``[[cell]]`` ``netlist``
       entry, and CI rebuilds the sample of the plan
   * - DR2
     - high
     - The ring predictor stopped on a lap-to-lap change of 0.01 ps, but an odd ring returns
       the opposite edge each lap, so the transition alternates and never settles.
     - One iteration walks two laps (26 edges). Rising-input and falling-input transitions
       converge separately, with at most 50 iterations.
     - unit test on a ring with different rise and fall tables, fixed point by hand
     - closed. ``tests/test_ring.py`` holds the walk to a fixed point solved by hand on
       unequal rise and fall tables, and a ring whose transitions grow fails after 50
       iterations.
   * - DR3
     - high
     - Ring sigma reads LVF at the ring corners, which CI did not build, and a missing table
       read as zero ranks a ring best.
     - CI builds LVF for the three ring arcs at the three ring corners in one deck, and a
       missing delay or sigma table is an error.
     - ring study in CI at three temperatures, and a test that a library without sigma tables
       raises
     - closed. The ring study reads every ring's delay sigma at -40, 27 and 125 C in CI, and
       ``tests/test_ring.py`` holds a library without sigma tables to an error.
   * - DR4
     - high
     - A model load per deck costs 9.6 s each time, 45 to 83 loads in the CI sample.
     - One deck per cell and model section, arcs selected by ``alter``, and a cut-down model
       section checked against the whole library at one point before use.
     - ``tests/test_bench.py::test_cut_down_section_gives_the_whole_library_delay`` (equal to
       1e-6), the model section check at the start of every ``char`` run, and the CI time
     - closed for the nominal tables
   * - DR5
     - high
     - A 5 by 5 grid misses 5% or 2 ps between points on most inv_8 and nand3_1 tables.
     - Nominal tables gain index points where a direct run between two points misses. Each
       table carries its own index, so LVF keeps 5 by 5.
     - ``tests/test_nldm.py``, the between-point items of ``signoff run``, and
       Characterisation, section Grid
     - closed for the nominal tables
   * - DR6
     - medium
     - The sigma grid check reran a point through the cache and had a bound above the sigma of
       small entries, so three sigma faults could pass.
     - Every written LVF entry is compared with the stored samples reduced again, and a
       cache-bypassing rerun at each table's largest-sigma entry is compared sample by sample.
     - the three sigma faults as ``[[fault]]`` entries
     - closed. The sigma grid study holds every LVF entry that CI simulates to the stored
       samples reduced again by its own code, reruns entry (0, 0) of each table sample by
       sample with the cache bypassed, and reruns every other cell and corner with LVF at its
       largest entry. The three sigma faults run in CI as ``[[fault]]`` entries (LVF, section
       Checks).
   * - DR7
     - medium
     - The cache key held only the deck text, so a corrected goal function or threshold was a
       hit and old figures were written again.
     - The key also holds the goal functions with their arguments, a hash of the stepped-run
       layer's source and a hash of the bench source. Studies that re-simulate bypass the cache.
     - ``tests/test_cache.py`` (a changed threshold misses, a failed run leaves no entry)
     - closed
   * - DR8
     - medium
     - The ring frequency from the largest FFT bin can be 9.5% off, and a ring that never
       started still has a largest bin.
     - The period comes from rising zero crossings over at least 20 periods, with errors for
       too few crossings or a spread over 1%, and ``fourier`` must put the largest magnitude
       on the first harmonic.
     - ring reference tests on a ring that does not start and on a synthetic waveform
     - closed. ``tests/test_ring_reference.py`` holds flat and dying waveforms, too few
       periods, a spread on each side of 1%, waveforms of known period and a harmonic lock to
       their outcome. ``make lib`` runs every ring reference and commits its period, and CI
       runs the tied ring's reference at 27 C again (Ring predictor).
   * - DR9
     - medium
     - OpenSTA times the slowest side state of an arc without ``when``, while ngspice
       simulates the actual side inputs, which uses up the 10% path bound.
     - The timed-path study sets the simulated side inputs with ``set_case_analysis`` and
       ``sta_cond_default_arcs_enabled`` at 0.
     - ``python -m index_sigma study timed_path`` in CI at every corner
     - closed
   * - DR10
     - medium
     - The Monte Carlo count took arcs for edges, which doubles the runs.
     - One transient measures both edges of a point, with the stop time and the largest step
       scaled to the input and output transitions.
     - the arc bench (``decks/cell.sp``, ``index_sigma/char/bench.py``) and the CI time
     - closed in another form. Each input edge of a point now runs in a transient of its own,
       on the nominal bench and in the samples alike, and the LVF cost is counted as two
       transients a point and sample (LVF, section Results).
   * - DR11
     - medium
     - CharLib was missing from the CI budget although it is the largest single cost.
     - CharLib gets a separate budget line, is measured on 2 cores before it joins CI, and uses
       the cut-down model section.
     - CharLib peer run in CI, with its time in the report
     - closed. The peer run is built, uses the cut-down model section and runs whole in
       ``make lib``. CI installs CharLib and runs it on one arc at one point against the
       committed result (DR31), and both times are in Characterisation, section Peer run.

Review of the CI sample
-----------------------

The CI section of the plan was changed once the whole library could no longer be rebuilt on
2 cores within the CI budget. CI now rebuilds a sample of whole cells, and ``signoff run``
judges the committed libraries of every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR12
     - high
     - ``[[rebuilt]]`` of a subset failed, because the subset kept every template of the header
       while a fresh write of the sample cells has only the templates they use.
     - The sample is whole cells rebuilt with every table they have, and the subset drops the
       templates that nothing left in the tree names.
     - ``tests/test_liberty_edit.py`` cuts the first-cells library to inv_8 and finds
       ``del_1_10_10`` gone, and ``[[rebuilt]]`` of the five corners runs in CI
     - closed for the nominal and power tables
   * - DR13
     - high
     - The sigma grid study needs stored samples for every committed table, which CI does not
       simulate.
     - Sample cells are held entry by entry to the samples CI has just simulated, and every
       other table at one fixed entry to a same-seed rerun.
     - the sigma grid study in CI on a clean clone, and
       ``tests/test_sigma_grid.py::test_a_simulated_cell_on_an_empty_build_fails``, in which a
       sample cell with no stored samples stops the study instead of passing over it
     - closed
   * - DR14
     - high
     - Faults that run a 20 CPU-minute study once clean and once planted push CI past its
       budget.
     - Each fault runs its study cut to one sample cell at one corner, and CI time is measured
       under ``taskset -c 0,1``.
     - CI time on 2 cores in each closing note
     - closed. The three sigma faults run ``study sigma_grid --entry 0,0`` on inv_8 at
       tt_027C_1v80, which simulates one point 100 times in the characteriser's loop and 100
       times in the study's own.
   * - DR15
     - high
     - ``[[rebuilt]]`` allows 1% or 0.5 ps, so swapped or zeroed sigma tables of small entries
       pass it.
     - LVF is judged by the sigma grid study at the written precision, not by ``[[rebuilt]]``.
     - the early-late swap and sample-skipped faults planted on inv_8, on the entry at 10 ps
       and 0.5 fF, whose sigma is below 0.1 ps
     - closed
   * - DR16
     - medium
     - LVF refinement at the midpoint of a failing interval could make the off-grid study's
       point an index point.
     - ``make lib`` refines at probe points of its own, and the study's points are chosen after
       the index is final, away from every index value and probe point.
     - the off-grid sigma study, and
       ``tests/test_sigma_studies.py::test_off_grid_points_of_the_committed_lvf_tables_are_clear``,
       which holds every point of every committed LVF table a tenth of its interval away from
       the index values and the centres where ``make lib`` probed
     - closed

Review of the LVF step
----------------------

The plan changed again when nand2_1 and buf_2 joined the cell list, LVF was split into two
steps, the CI sample was cut for LVF and the ring gained a wire capacitance per stage.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR17
     - high
     - The sigma grid study held sample cells to CI's samples and every other cell to a rerun,
       so inv_8 at the corners that CI does not simulate was checked by nothing.
     - The study is keyed on each cell and corner. Pairs that CI simulated are held entry by
       entry, and every other pair with LVF at the largest entry of ``sigma_entries.toml``.
     - ``tests/test_sigma_grid.py::test_every_cell_and_corner_with_lvf_is_listed_as_checked``
       and the study's list of checked pairs in ``build/reports/sigma_grid.json``
     - closed
   * - DR18
     - high
     - Rebuilding the sample's LVF with its refinement probes would more than triple its
       Monte Carlo cost.
     - ``char --sample --lvf-index lib`` simulates each committed LVF index as it is.
     - the CI time under ``taskset -c 0,1`` in the manual's budget table
     - closed
   * - DR19
     - high
     - A machine of the same kind ran CI about 2 times slower, so a 45-minute trigger meant
       about 88 minutes there.
     - CI is held to 30 minutes under ``taskset -c 0,1``, and the tied cell's LVF has left the
       sample.
     - the CI time under ``taskset -c 0,1`` in every closing note
     - closed
   * - DR20
     - medium
     - Semi-variances do not add, so a ring period sigma taken as the root sum of squares of
       the stages' early and late sigmas is 36% off on skewed edges.
     - Each edge's variance is the mean of its early and late sigma squared.
     - the ring sigma study and a unit test on skewed made-up edges
     - closed. ``tests/test_ring.py`` sums 0.05 and 0.14 ps edges against a hand sum, and the
       ring sigma study runs in CI.

The reviewer of this change left a jump of the slowest-state group's sigma, where two side
states cross, unchecked. The third LVF step met it on xnor2_1. Its groups without ``when`` took
each entry from the state whose nominal value is largest, and where that state turned the sigma
jumped by the difference of the two states' sigmas, 22.6 to 30.5 ps on late cell_fall at 1.5 ns.
No table between points can follow a jump, so the refinement then left such a group out at its
first probe round, and six groups of xnor2_1 stood in ``signoff/pending`` with their jumps. The
rule that a group without ``when`` takes the samples of the slowest state was brought to the
next review with these figures, which replaced it with the largest value over the states taken
sample by sample (DR30).

Review of the LVF cost step and the distributed route
-----------------------------------------------------

The plan changed once the first ``make lib`` with LVF had measured its cost per timing group
and corner. LVF now comes in five steps, the sample transient has shorter windows, a refinement
may start from another corner's index, and the job list can run on a Dask cluster.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR21
     - high
     - Steps were sized by timing groups, but a group without ``when`` simulates the arc of
       each of its states. The 26 groups of a221oi_1 simulate 42 arcs and the 24 of fa_2
       simulate 36, which at half the measured cost is 41 to 66 and 35 to 57 CPU hours, more
       than one 300-minute session on 7 workers.
     - Steps are sized by simulated arcs from the cost per arc that the next step measures.
       a221oi_1 is split by input pin and fa_2 by output into parts of at most 21 CPU hours.
       The sample store can be placed outside the work tree, and a stopped run resumes from it.
     - the cost per simulated arc in the manual's LVF chapter, and the ``make lib`` time of
       each later step
     - partly. The store folder is set by ``INDEX_SIGMA_SAMPLES`` (default
       ``build/lvf/samples``), and a stopped run simulates only the missing samples
       (``tests/test_samples.py``). The cost per simulated arc will be given in LVF, section
       Results. The a221oi_1 and fa_2 parts are open under
       ``plan:lvf:sky130_fd_sc_hd__a221oi_1`` and ``plan:lvf:sky130_fd_sc_hd__fa_2`` in
       ``signoff/pending``.
   * - DR22
     - high
     - A Dask worker on another host cannot read the cut-down model section that every job
       includes by absolute path, so the first job fails. A worker started before a change to
       the bench returns samples of the former transient, and the client files them as
       current.
     - Each job carries the text of its cut-down section, which the worker writes into its own
       run folder. Each result carries the worker's stamp, and the client stops on a mismatch.
     - a test with a real scheduler and two workers that cannot see the client's ``build/``,
       whose tables must equal the local pool's, and a worker with a changed bench that must
       stop the run
     - open until the distributed route is built (``plan:distributed`` in
       ``signoff/pending``)
   * - DR23
     - medium
     - A group without ``when`` was to start from the union of its states' indexes as points
       already simulated. The union is the product of both axes, so states of 13 by 18 and 15
       by 18 points give 16 by 20 with about 370 new points and centres, and its load axis at
       the 20-point limit drops the group at its first split.
     - Such a group starts from the base grid, which its states' groups share.
     - the mux2_4 LVF step of ``make lib``, whose groups without ``when`` must all be written
     - closed. ``index_sigma/char/lvf.py`` starts every group from the base grid at the cell's
       lead corner (the corner of median temperature), and at the other corners from the same
       group's final index at the lead corner.
   * - DR24
     - medium
     - Each corner's load axis ends at its own ``max_capacitance`` (171.6 fF at tt_n40C_1v80
       and 144.8 fF at tt_025C_1v80 for the tied nand3_1). With a neighbour's index,
       tt_n40C_1v80 would extrapolate past 144.8 fF, where no probe or off-grid point lies and
       the committed early fall_transition sigma misses by 1.71 ps against 0.5 ps.
     - A neighbour's load axis is scaled by the ratio of the two corners' ``max_capacitance``
       before use.
     - ``tests/test_lvf.py`` (``scaled_loads``), and ``tests/test_committed_lvf.py``, in which
       every committed LVF index ends at its corner's ``max_capacitance``
     - closed. Every load above the least is scaled by the ratio of the two corners'
       ``max_capacitance`` above the least load, and the last load is the corner's own written
       limit, because the scaled end of the lead's written axis missed it in the tenth digit at
       four of the corners in a first ``make lib`` (``tests/test_committed_lvf.py`` failed on
       it).
   * - DR25
     - medium
     - The sample transient was to stop soon after the far slew threshold, and the nominal run
       with it, but internal power needs the supply charge of the whole edge. Stopping at 99%
       of the swing writes the inv_8 rise energy at 1.5 ns and 1128 fF (41.4 fJ) 88% low.
     - The nominal run starts from the same state with the same step as its samples and goes
       on until the output has settled.
     - the power study against a separate simulation, within its bound
     - closed. The sample transient of each input edge starts from the DC state and stops 0.6
       of an output swing after 1.1 times the nominal delay. The nominal run of each edge starts
       from the same DC state with the step that its samples reuse, and goes on until the
       output has settled (Characterisation, section Bench).

Review of the early and late divisor
------------------------------------

The early and late sigma were taken over the samples on their own side of the mean, and they
jumped when one sample crossed it (0.54 ps on 49 ps for the tied nand3_1 at 100 samples). The
divisor became the count of all samples, which is twice the semivariance.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR26
     - medium
     - With the new divisor 632 of the 720 early and late entries of inv_8 at tt_027C_1v80
       change past the written precision, and 21 past both 1% and 0.5 ps. The late cell_rise
       sigma of the fault entry (0, 0) moves from 0.077368 to 0.078138 ps, and the faults'
       clean runs, the sigma grid study and the tests' hand figures fail if only one of the two
       reductions changes.
     - The characteriser's reduction and every study's own change in one landing, which
       re-reduces every committed sigma table, ``sigma_entries.toml`` and the hand figures. The
       stored samples stay valid.
     - the sigma grid study, the three sigma faults and the hand check in CI on the landing
       that changes the divisor
     - closed on the landing that changed the divisor. Both reductions changed together, with
       the sigma grid study, the three sigma faults and the hand check in CI.
   * - DR27
     - medium
     - The new late sigma is the former one times the root of 2p, with p the share of samples
       above the mean. On a right-skewed spread OpenSTA's mean plus 3 late sigmas then falls
       further short of the 3-sigma point. A lognormal of skewness 0.95 is off by -23.8%
       instead of -18.8% on one arc and -16.6% instead of -11.1% on two. The skewness of inv_8
       (-0.14 to +0.18) moves it by about one point.
     - The factor and its sizes are stated, and the path sigma study includes a two-arc path of
       the library's most skewed arcs.
     - the path sigma study against a same-seed path Monte Carlo
     - partly. The factor is stated in the manual's LVF chapter. The two-arc path is open as
       ``plan:study:sigma_path_skewed`` in ``signoff/pending``.
   * - DR28
     - low
     - The jump at a crossing was quoted as 1/(2n) of the sigma (0.245 ps), while synthetic
       draws show 0.53 ps. It is 1/(2m), with m the count on that side. The mean of early and
       late squared is the variance with divisor n, which is 1% below the n - 1 variance at
       100 samples.
     - Both are stated as such, and the ring Monte Carlo is reduced with the same divisor.
     - ``tests/test_lvf.py`` (the crossing test and the variance test), and the ring sigma
       study
     - closed. The ring sigma study reduces the ring Monte Carlo with ``early_late`` of the
       sigma studies.

Review of the per-sample maximum, the parts by pin and the stamps
-----------------------------------------------------------------

The plan changed again after LVF step 3 left six of xnor2_1's groups without ``when`` out. In
the changed plan such a group takes its states' largest value sample by sample, a221oi_1's LVF
comes in parts by input pin, the ring references and the CharLib result are committed by
``make lib`` and held to stamps in CI, and every nominal edge starts from the DC state. The review checked OpenSTA's
handling of a group without sigma and of default arcs in its source, and worked the statistics
of tied states with normal draws. DR34 came from reading the sample code for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR29
     - high
     - After the first a221oi_1 part, 8 of its 26 groups have sigma. OpenSTA's POCV mode times
       the other 18 at a sigma of 0 without a warning, so a path through C1 reads at its mean,
       and of two paths of equal mean through C1 and A1 the A1 path is reported as worst. No
       study times a221oi_1.
     - Each part lands in the library, so a lost sample store loses one part at most, and the
       groups of the other pins stand in ``signoff/pending``, which blocks a release. The report
       step prints every group without sigma at each corner, the README names the cells and
       pins with LVF, and the sigma path study fails on a timed arc without sigma, naming the
       group.
     - a sigma path study test on a library with one group's sigma removed, and the report
       step's list after each part
     - closed. ``tests/test_sigma_path.py`` removes one group's sigma and the study fails
       naming it, and a path through a cell with a ``plan:lvf`` row is reported as not timed.
       ``python -m index_sigma report`` prints every group without sigma at each corner
       (``tests/test_report.py``).
   * - DR30
     - medium
     - For two tied states of sigma σ, the per-sample largest values have a mean 0.56σ above
       the written nominal value and a late sigma of 0.84σ about it, so OpenSTA's late bound is
       the nominal value plus 2.52σ, below each state's own 3σ and the largest values' 3.2σ
       point. The plan called the per-sample largest value conservative, and its nominal rule
       took delay and transition from one slowest state while the sigma took each table's
       largest value.
     - The late sigma is never written below the largest, over the states, of the state's late
       sigma plus a third of its nominal value less the group's, in the characteriser and the
       studies alike. The nominal value and the samples both take each table's largest value,
       and the manual gives the largest mean gap and where the floor sets the late sigma.
     - a test on made-up samples of two tied states and of two crossing states of 10 and 35 ps
       against hand figures, and the off-grid study on every group without ``when``
     - closed. ``tests/test_lvf.py`` holds the characteriser's rule to hand figures on two tied
       states and on the crossing of 10 and 35 ps states, each with the states in both orders,
       and a missing and a non-finite sample fail. The studies' own rule has the same tests in
       ``tests/test_sigma_studies.py``, and it must agree with the characteriser's to the
       written digit.
   * - DR31
     - medium
     - The CharLib stamps held CharLib's version, configuration and netlists but not the
       project's adapter and study code, so a landing that changed how the peer's groups are
       matched passed on a median that the current code never made. CI never installed CharLib,
       so a CharLib that no longer installs would pass every landing until the next
       ``make lib``.
     - The stamps add the peer and study code, the model section and ngspice's version. CI
       installs CharLib into its own environment, reads its version from the installed package
       and runs it on one arc at one point against the committed result.
     - CI's peer step, and tests that a changed adapter and a changed study each fail the
       stamps
     - closed. ``make lib`` commits ``lib/peer.toml`` with its stamps, and CI's
       ``python -m index_sigma study peer --lib lib`` installs CharLib, runs one arc again and
       makes every stamp again. ``tests/test_peer.py`` fails the stamps on a changed adapter, a
       changed study and a new peer file.
   * - DR32
     - medium
     - A stamp over deck text that names its includes by path differs between two work trees,
       between a CI clone and the machine that ran ``make lib``, and between a Dask worker's run
       folder and the client, so CI fails every landing or the client stops every distributed
       run.
     - One stamp function serves the result cache, the sample store, the sample step study, the
       ring references, the peer result and the Dask workers. It replaces every include path by
       the SHA-256 of the file that it names.
     - a test that stamps the same deck filled in two folders and expects one stamp
     - closed for the result cache, the sample store, the sample step summary, the ring
       references and the peer result, which share the stamp of ``index_sigma/spice/stamp.py``.
       ``tests/test_stamp.py`` gives one stamp and one cache key for the same deck filled in two
       folders, and ``tests/test_ring_reference.py`` fails the ring check on a changed inv_8 or
       mux2_4 ring deck and a missing stamp. Open for the Dask workers under
       ``plan:distributed``.
   * - DR33
     - low
     - fa_2 in parts by output gave SUM 24 simulated arcs, 17 to 26 CPU hours at five corners at
       step 3's rate, past the 21-hour limit of a part, and fa_2's 32 devices make a time point
       dearer still.
     - fa_2 comes in four parts, COUT and then SUM by each input pin (8 arcs each), sized from a
       measured fa_2 arc. a221oi_1's C1 part, at up to 20 CPU hours, is measured before it runs.
     - the cost per arc in each part's closing note
     - open under ``plan:lvf:sky130_fd_sc_hd__a221oi_1`` and
       ``plan:lvf:sky130_fd_sc_hd__fa_2`` in ``signoff/pending``
   * - DR34
     - high
     - A sample's step and windows are sized from its point's nominal run, and the sample
       store's stamp holds the bench code, so moving every nominal edge to the DC state voids
       every stored sample. Run after a221oi_1's parts, the change would simulate about 23 CPU
       hours of stored LVF and a221oi_1's again.
     - The nominal change lands first, together with the rule for groups without ``when``, and
       the LVF of every cell that has it is simulated again in the same two steps, before
       a221oi_1.
     - the closing note of those two steps, with the library diff and the CPU of the rerun
     - closed for the three ring cells by the ``make lib`` run of the landing that moved the
       nominal bench, which simulated their LVF again at five corners. Open for xnor2_1,
       nand3_1, nand2_1 and buf_2 under their ``plan:lvf`` rows in ``signoff/pending``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 26 8

   * - id
     - failing case
     - rule
     - simulation or test
     - status
   * - R1
     - CI rebuilds LVF for three ring arcs only, so a stale or swapped committed LVF table of
       any other arc ships unchecked.
     - In CI every committed LVF table is held at one fixed entry to a same-seed rerun of its
       early, late, rise and fall sigma, with the temperature stepped within each sample.
     - ``python -m index_sigma study sigma_grid`` in CI: the CI sample's LVF entry by entry,
       every other cell and corner with LVF at its largest entry
     - closed for the cells with LVF
   * - R2
     - An override applied by ``alterparam`` and ``reset`` stays in the stored deck, so the
       next run without overrides simulates it and is cached under the wrong key.
     - Before each point every parameter, source, load and temperature changed since loading
       is restored to its deck value, then the point's overrides are applied.
     - A probe on a 1 kOhm resistor deck gave 1 mA, then 100 nA after ``alterparam r=10e6``
       and ``reset``, and 100 nA again after a later plain ``reset``. The same probe showed
       ``reset`` dropping ``option temp=125`` back to 27 C. The cell bench already sets every
       input source, every load and the temperature at each point, and
       ``tests/test_engine.py::test_alters_of_one_point_do_not_reach_the_next`` runs default,
       override, default. In the stepped-run layer,
       ``tests/test_runs.py::test_params_hold_for_their_run_only`` runs default, ``10M``,
       default, ``test_param_step_keeps_its_temperature_after_reset`` steps a ``.param`` at
       125 C, and ``test_rc_step_delay_against_rc_ln2_and_the_deck_waveform_after`` runs the
       deck's pulse after a replaced one.
     - closed. The layer restores every ``.param`` changed by an earlier point, then issues
       ``reset`` and applies the temperature and stimuli after it. Its runs are not cached.
   * - R3
     - Internal power and leakage have no check, and "less the load's share" can be read as
       subtracting CV² on both edges, which makes fall power 262 fJ too low for inv_8 at 81 fF.
     - The load's share is CV² on the output's rising edge and nothing on its falling edge,
       because the supply gives the load no charge when the output falls. A study compares
       rise power, fall power and one leakage state with a separate simulation within 20%.
     - ``python -m index_sigma study power`` in CI, ``tests/test_bench.py`` (an ideal switched
       load leaves no internal energy on either edge) and ``tests/test_studies.py`` (a swapped
       rise and fall and a factor of 2 fail)
     - closed
   * - R4
     - The ring predictor and its reference both leave out the wires, so the ring study passes
       while silicon runs slower than predicted.
     - Each ring stage has a wire capacitance input, added to the predictor's load and to the
       reference deck, run with a non-zero and unequal set and given in each report.
     - the ring study, whose inv_8 ring at 27 C runs with 5 fF at every stage and with 20 fF
       more at stage 0, each in the deck and in the prediction, and the report line of every
       prediction
     - closed
   * - R5
     - The same seed draws different devices when the netlist text differs, so CI's shared
       deck and ``make lib``'s decks disagree on mismatch and ``[[rebuilt]]`` fails on correct
       tables.
     - One LVF deck per cell, whose exact text ``make lib``, CI and the studies all use.
     - A probe on the cut-down ``tt_mm`` section with ``setseed 1001`` gave an inv_8 fall delay
       of 19.414 ps with the inv_8 alone and 19.314 ps with a nand3_1 placed first in the same
       deck, each repeated exactly on a second load.
     - closed. ``index_sigma/char/samples.py`` writes one deck per cell with the cell's own
       cut-down ``tt_mm`` section, and the sigma grid study's own loop repeats the
       characteriser's samples of one entry exactly.
