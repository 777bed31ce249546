Ring predictor
==============

The ring predictor times a ring oscillator of 13 equal stages from a written library, as a user
would, and the shuttle team holds silicon measurements against its periods. It lives in
``index_sigma/ring/`` and reads libraries only through the Liberty toolkit. It never imports the
characteriser or the stepped-run layer.

.. list-table:: Rings
   :header-rows: 1

   * - ring
     - stage
     - driven pins
     - held pins
     - stage arc
   * - ``inv_8``
     - sky130_fd_sc_hd__inv_8
     - A
     -
     - A to Y, negative_unate
   * - ``nand3_1_tied``
     - index_sigma_nand3_1_tied
     - A (the kit cell's A, B and C joined)
     -
     - A to Y, negative_unate
   * - ``mux2_4``
     - sky130_fd_sc_hd__mux2_4
     - S
     - A0 at VPWR, A1 at VGND
     - S to X when ``A0&!A1``, negative_unate

Method
------

The load of a stage is the written capacitance of the pins that the next stage drives from its
output, plus a wire capacitance at the stage output. The pin capacitance is the pin's
``rise_capacitance`` for a rising output and its ``fall_capacitance`` for a falling one, as
OpenSTA takes them, and its ``capacitance`` where those are absent. The wire is one value for
every stage or a list of 13, and it is 0 unless the user gives it.

An odd ring hands the opposite edge back to its first stage after one lap, so one iteration walks
two laps, 26 edges. It starts stage 0 with a rising input of 10 ps, looks up each stage's delay
and output transition at its input transition and load, and passes the output transition on to
the next stage. The transition that returns to stage 0 starts the next iteration. The walk has
converged when every stage's rising-input and falling-input transitions both move by less than
0.01 ps from the iteration before. A ring that has not converged after 50 iterations is an
error. The period is the sum of the 26 delays of the last iteration.

Every stage edge is taken as independent, because mismatch is local and the rising and falling
edges of a stage are set by different devices. Each edge's variance is the mean of its early and
late delay sigma squared, looked up at the edge's input transition and load, which is the
edge's sample variance with the divisor of the chapter "LVF". The period sigma is the root of
the sum of the 26 variances, and it is reported as both the early and the late sigma of the
period, because a sum of 26 independent edges is close to symmetric. A missing delay,
transition or sigma table is an error, never a zero.

The tied ring is also timed with the kit nand3_1's single-input A arc, loaded by the next
stage's three joined pins, so that the effect of inputs that switch together is on record.

Command
-------

``python -m index_sigma ring LIBERTY...`` prints, for each ring and library, the period and
frequency, the early and late period sigma, the wire capacitance, the stage with the largest
sum of its two delays and the iterations taken. It then names the library of the longest period
of each ring. ``--ring NAME`` picks rings, ``--wire FF`` gives the wire in fF (one value, or 13
separated by commas), and ``--out FILE`` writes a copy of the report. ``make lib`` writes the
report of the committed libraries at the three ring corners to ``lib/ring.txt``.

Reference
---------

The reference is an ngspice transient of each ring from the kit's netlists, on the corner's
cut-down section of the combined models, with the same wire capacitance at every stage output
as the prediction. ``decks/ring.sp`` is its template. The transient is stepped over TEMP through
the stepped-run layer. An initial condition on one node starts the ring. One stage output is
saved with its DC removed, and the period comes from its rising zero crossings after start-up.
Fewer than 20 periods, or crossing intervals that spread by more than 1% of their mean, are an
error. ngspice's ``fourier`` at that frequency must then give the first harmonic the largest
magnitude, which rules out a lock on a harmonic. The windows and steps are fixed per ring and
do not depend on the prediction.

The eleven reference runs of the study take about 460 CPU s, mux2_4's three about 260 of them,
and ran 335 s on CI's 2 cores. ``make lib`` therefore runs them all and commits their periods,
with the window each ran in and a stamp, to ``lib/ring_reference.toml``. The stamp is made by
the project's one stamp function over the deck text as sent to ngspice, with the include of the
model section replaced by that file's hash, the transient's settings, the model section, the
reference code (``ring_reference.py``, ``decks/ring.sp``, ``ring/rings.py`` and the stepped
runs' ``runs.py`` and ``steps.py``) and ngspice's version. Every run of the study that reads the
file makes the stamps again, in about 1 s, and fails on a stamp that is missing or differs,
naming the ring, corner and wires, so a changed ring deck, model section or ngspice can't leave
a stale reference behind. CI also runs the shortest reference, the tied ring at tt_027C_1v80
(about 8 CPU s), again, and it must give its committed period within 1e-6. A run cut to some
rings or corners, such as the planted fault's, checks the stamps of the references it uses and
runs nothing again.

.. list-table:: Reference windows
   :header-rows: 1

   * - ring
     - stop
     - largest step
     - period change against half the step, 27 C
   * - ``inv_8``
     - 25 ns
     - 2 ps
     - 0.032%
   * - ``nand3_1_tied``
     - 55 ns
     - 8 ps
     - 0.051%
   * - ``mux2_4``
     - 140 ns
     - 5 ps
     - 0.064%

ngspice steps at the largest step on these rings, so the step sets the cost, and each step is
the coarsest that keeps the period within 0.1% of a run at half the step. Each window holds
three start-up periods and 20 steady periods at the ring's slowest corner with a tenth to spare,
and inv_8's also holds its ring with 25 fF on one stage.

Results
-------

The study ``ring`` holds each predicted period to the reference within 10%, the
specification's bound, and writes its errors to ``build/reports/ring.json``. The committed
references (``lib/ring_reference.toml``) and the committed libraries give:

.. list-table:: Predicted and simulated periods, no wire unless given
   :header-rows: 1

   * - ring
     - corner
     - predicted ps
     - ngspice ps
     - error
   * - ``inv_8``
     - tt_n40C_1v80
     - 706.86
     - 695.90
     - +1.57%
   * - ``inv_8``
     - tt_027C_1v80
     - 692.70
     - 688.59
     - +0.60%
   * - ``inv_8``
     - tt_125C_1v80
     - 691.95
     - 691.01
     - +0.14%
   * - ``inv_8``, 5 fF at every stage
     - tt_027C_1v80
     - 833.28
     - 836.92
     - -0.43%
   * - ``inv_8``, 25 fF at stage 0 and 5 fF at the others
     - tt_027C_1v80
     - 873.05
     - 879.64
     - -0.75%
   * - ``nand3_1_tied``
     - tt_n40C_1v80
     - 1698.41
     - 1696.40
     - +0.12%
   * - ``nand3_1_tied``
     - tt_027C_1v80
     - 1877.40
     - 1820.82
     - +3.11%
   * - ``nand3_1_tied``
     - tt_125C_1v80
     - 2106.77
     - 1992.48
     - +5.74%
   * - ``mux2_4``
     - tt_n40C_1v80
     - 5293.83
     - 5268.37
     - +0.48%
   * - ``mux2_4``
     - tt_027C_1v80
     - 5132.62
     - 5119.56
     - +0.25%
   * - ``mux2_4``
     - tt_125C_1v80
     - 5053.28
     - 5045.55
     - +0.15%

The tied ring's error grows with temperature, from +0.12% at -40 C to +5.74% at 125 C, while
those of inv_8 and mux2_4 shrink. Its cause has not been looked into. The kit nand3_1's
single-input A arc times the same ring 25.7% slower at tt_027C_1v80 (2359.08 ps), 29.6% off
the reference, so the tied cell is what brings the ring within the bound.

Ring sigma
----------

The period sigma of the inv_8 ring at tt_027C_1v80 is checked against a Monte Carlo of the
whole ring on the cell's cut-down mismatch section, 100 samples with seeds 1000 + k, reduced
with the divisor of the chapter "LVF". Each sample runs for 7 ns at a largest step of 4 ps and
takes its period from five steady periods. On seeds 1000 to 1004 that window moved each sample's
deviation from the mean by at most 0.010 ps against 10 periods at 1 ps. The predicted sigma
must lie within 25% of the Monte Carlo's.

A sample costs about 4 CPU s, so the whole Monte Carlo would take about 200 s of CI's 2 cores.
``make lib`` runs it and commits the 100 periods in ``lib/ring_sigma.toml``, and CI runs samples
0 and 1 again. Each must give its committed period within 1e-6, and the study then holds the
prediction from the committed library to the committed sigma. A change of the deck, the models,
the kit or ngspice thus shows up as a rerun miss. The seeds are the characteriser's, and the
first stage of the ring may draw the devices of the characterised cell's sample of the same
seed (the review finding R5 shows that a draw follows the device order of the deck). That
shares at most one stage in 13 between the two figures.

The committed Monte Carlo, run with the command of that ``make lib`` step on one worker, gives a
sigma of 1.719 ps (early 1.703 ps, late 1.735 ps) around a mean period of 689.06 ps. The
prediction from the committed library is 1.475 ps, 14.2% low and within the bound. The
stage-to-stage correlation thus raises the ring's spread above the independent-edge sum, which
fits a slow stage handing a slower transition to the next, whose delay then grows as well. The
two effects were not separated by a run.
